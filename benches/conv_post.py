"""Figures of the whole-converter benches from a record of conversions, one line each."""

import os
import sys

FULL_SCALE_V = 1.8
CODES_FULL_SCALE = 64512
RESIDUE_INPUT_V = 0.36e-3
BOW_INPUTS_V = (0.0, 0.3, 0.6)
FUNCTION_INPUTS_V = (-0.6, 0.0, 0.3, 0.6)
AGREE_INPUTS_V = (-0.6, 0.0, 0.6)

CONVERSION_FIELDS = ["input_v", "code", "ready", "start_us", "settle_margin_us", "settled_us",
                     "last_settled", "w1_first_mv", "w1_step2_mv", "w2_drift_mv", "w2_peak_v",
                     "idd_active_ua", "idd_pd_ua"]
SETTLING_SIGNALS = ["release", "vbn", "vbp", "output common mode 1", "output common mode 2"]


class RecordError(Exception):
    pass


def read_record(path):
    conversions = []
    with open(path) as record:
        for number, line in enumerate(record, 1):
            words = line.split()
            if not words:
                continue
            if words[0] != "conversion" or len(words) != len(CONVERSION_FIELDS) + 1:
                raise RecordError(f"{path}:{number}: unreadable line: {line.strip()}")
            try:
                conversions.append(dict(zip(CONVERSION_FIELDS, (float(word) for word in words[1:]))))
            except ValueError:
                raise RecordError(f"{path}:{number}: not a number: {line.strip()}")
    if not conversions:
        raise RecordError(f"{path}: no conversion")
    return conversions


def record_line(conversion):
    return "conversion " + " ".join(f"{conversion[field]:.9g}" for field in CONVERSION_FIELDS)


def ideal_code(input_v):
    return CODES_FULL_SCALE * input_v / FULL_SCALE_V


def code_at(conversions, input_v):
    matches = [c["code"] for c in conversions if abs(c["input_v"] - input_v) < 1e-7]
    if len(matches) != 1:
        raise RecordError(f"expected one conversion at {input_v} V, found {len(matches)}")
    return matches[0]


def has_input(conversions, input_v):
    return any(abs(c["input_v"] - input_v) < 1e-7 for c in conversions)


def code_error(conversion):
    return abs(conversion["code"] - ideal_code(conversion["input_v"]))


def figures(conversions, bow=False):
    for conversion in conversions:
        if conversion["ready"] < 0.5:
            raise RecordError(f"no code ready for the conversion at {conversion['input_v']} V")
        if conversion["code"] != round(conversion["code"]):
            raise RecordError(f"code {conversion['code']} is not an integer")

    # the function rows hold the inputs of FUNCTION_INPUTS_V; the range row every input
    function = [c for c in conversions if any(abs(c["input_v"] - v) < 1e-7 for v in FUNCTION_INPUTS_V)]
    result = {}
    if function:
        result["error_pct_fs"] = 100 * max(code_error(c) for c in function) / CODES_FULL_SCALE
    result.update({
        "error_range_pct_fs": 100 * max(code_error(c) for c in conversions) / CODES_FULL_SCALE,
        "start_us": max(c["start_us"] for c in conversions),
        "settle_margin_us": min(c["settle_margin_us"] for c in conversions),
        "idd_active_ua": max(c["idd_active_ua"] for c in conversions),
        "idd_pd_ua": max(c["idd_pd_ua"] for c in conversions),
        "w2_peak_v": max(c["w2_peak_v"] for c in conversions),
        "w2_drift_mv": max(c["w2_drift_mv"] for c in conversions),
        "w1_reset_mv": max(max(c["w1_first_mv"], c["w1_step2_mv"]) for c in conversions),
    })

    if bow:
        zero, third, two_thirds = (code_at(conversions, v) for v in BOW_INPUTS_V)
        result["bow_pct_fs"] = 100 * abs(third - (zero + two_thirds) / 2) / CODES_FULL_SCALE
    if has_input(conversions, RESIDUE_INPUT_V):
        result["residue_codes"] = code_at(conversions, RESIDUE_INPUT_V) - code_at(conversions, 0.0)
    return result


def agreement_pct_fs(transistor, model):
    """Worst difference of the codes at +-0.6 V, each less its own zero-input code, % FS.

    transistor and model map each input of AGREE_INPUTS_V to its code.
    """
    missing = [v for v in AGREE_INPUTS_V if v not in transistor or v not in model]
    if missing:
        raise RecordError(f"no code at {missing} V for the agreement")
    worst = max(abs((transistor[v] - transistor[0.0]) - (model[v] - model[0.0])) for v in AGREE_INPUTS_V if v)
    return 100 * worst / CODES_FULL_SCALE


def report(conversions, result):
    lines = []
    for conversion in conversions:
        signal = SETTLING_SIGNALS[int(conversion["last_settled"])]
        line = (f"conversion at {conversion['input_v']:+.5f} V: code {int(conversion['code'])}, "
                f"ideal {ideal_code(conversion['input_v']):.1f}, last to settle {signal} "
                f"{conversion['settled_us']:.2f} us after release")
        if "cpu_s" in conversion:
            line += (f"; {conversion['cpu_s']:.0f} s of CPU, {conversion['points']:.0f} time points, "
                     f"{conversion['rejected']:.0f} rejected, {conversion['iterations']:.0f} iterations")
        lines.append(line)
    lines += [f"{name} = {value:.6g}" for name, value in result.items()]
    return lines


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = sys.argv[1] if len(sys.argv) > 1 else os.path.join(folder, "conv_record.txt")
    try:
        conversions = read_record(path)
        result = figures(conversions, bow=all(has_input(conversions, v) for v in BOW_INPUTS_V))
    except (OSError, RecordError) as error:
        print(f"conv_post: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(conversions, result)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
