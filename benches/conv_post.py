"""Figures of the whole-converter bench from the per-conversion record that conv.sp writes."""

import os
import sys

FULL_SCALE_V = 1.8
CODES_FULL_SCALE = 64512
RESIDUE_INPUT_V = 0.36e-3

CONVERSION_FIELDS = ["input_v", "code", "ready", "release_us", "reset_us", "settled_us",
                     "w1_first_mv", "w1_step2_mv", "w2_drift_mv", "w2_peak_v"]
SUPPLY_FIELDS = ["idd_active_ua", "idd_pd_ua"]


class RecordError(Exception):
    pass


def read_record(path):
    conversions, supply = [], None
    with open(path) as record:
        for number, line in enumerate(record, 1):
            words = line.split()
            if not words:
                continue
            kind, values = words[0], words[1:]
            fields = {"conversion": CONVERSION_FIELDS, "supply": SUPPLY_FIELDS}.get(kind)
            if fields is None or len(values) != len(fields):
                raise RecordError(f"{path}:{number}: unreadable line: {line.strip()}")
            try:
                entry = dict(zip(fields, (float(value) for value in values)))
            except ValueError:
                raise RecordError(f"{path}:{number}: not a number: {line.strip()}")
            if kind == "conversion":
                conversions.append(entry)
            else:
                supply = entry
    if not conversions or supply is None:
        raise RecordError(f"{path}: no conversion or no supply line")
    return conversions, supply


def ideal_code(input_v):
    return CODES_FULL_SCALE * input_v / FULL_SCALE_V


def code_at(conversions, input_v):
    matches = [c["code"] for c in conversions if abs(c["input_v"] - input_v) < 1e-6]
    if len(matches) != 1:
        raise RecordError(f"expected one conversion at {input_v} V, found {len(matches)}")
    return matches[0]


def figures(conversions, supply):
    for conversion in conversions:
        if conversion["ready"] < 0.5:
            raise RecordError(f"no code ready for the conversion at {conversion['input_v']} V")
        if conversion["code"] != round(conversion["code"]):
            raise RecordError(f"code {conversion['code']} is not an integer")

    zero, third, two_thirds = (code_at(conversions, v) for v in (0.0, 0.3, 0.6))
    bow = abs(third - (zero + two_thirds) / 2)
    error = max(abs(c["code"] - ideal_code(c["input_v"])) for c in conversions)

    result = {
        "bow_pct_fs": 100 * bow / CODES_FULL_SCALE,
        "error_pct_fs": 100 * error / CODES_FULL_SCALE,
        "start_us": max(c["reset_us"] - c["release_us"] for c in conversions),
        "settle_margin_us": min(c["reset_us"] - c["settled_us"] for c in conversions),
        "idd_active_ua": supply["idd_active_ua"],
        "idd_pd_ua": supply["idd_pd_ua"],
        "w2_peak_v": max(c["w2_peak_v"] for c in conversions),
        "w2_drift_mv": max(c["w2_drift_mv"] for c in conversions),
        "w1_reset_mv": max(max(c["w1_first_mv"], c["w1_step2_mv"]) for c in conversions),
    }
    if any(abs(c["input_v"] - RESIDUE_INPUT_V) < 1e-7 for c in conversions):
        result["residue_codes"] = code_at(conversions, RESIDUE_INPUT_V) - zero
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = sys.argv[1] if len(sys.argv) > 1 else os.path.join(folder, "conv_record.txt")
    try:
        conversions, supply = read_record(path)
        result = figures(conversions, supply)
    except (OSError, RecordError) as error:
        print(f"conv_post: {error}", file=sys.stderr)
        return 1
    for conversion in conversions:
        print(f"code at {conversion['input_v']:+.5f} V: {int(conversion['code'])}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
