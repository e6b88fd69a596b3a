"""Conversions of the whole macro, each its own ngspice run from a long power-down, and their figures.

The controller runs in d_cosim, whose Icarus process does not restart on a second transient in the
same ngspice session, so every conversion is a separate run, started in its own folder. Each run
takes a slot of the machine's pool (slots.py) before it starts, so the conversions of every corner
share the cores with the model's block runs. At the corner that --agree names, the model's block
runs go beside the conversions and the model's codes are compared with the conversions' own.
"""

import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import conv_post
import slots

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "conversion.sp"
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
INCLUDE = re.compile(r"^\.include\s+(\S+)", re.IGNORECASE)
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
SPICE_INIT = ["set ngbehavior=hsa", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
DECK_FIGURES = ["code", "ready", "start_us", "settle_margin_us", "settled_us", "last_settled",
                "w1_first_mv", "w1_step2_mv", "w2_drift_mv", "w2_peak_v", "idd_active_ua", "idd_pd_ua"]
# ngspice's own statistics of the transient, from `rusage all`
STATISTICS = {"points": "Accepted timepoints", "rejected": "Rejected timepoints",
              "iterations": "Transient iterations", "analysis_s": "Transient analysis time"}
STATISTIC = re.compile(r"^(Accepted timepoints|Rejected timepoints|Transient iterations|Transient analysis time)"
                       r" = ([-+0-9.eE]+)\s*$")


class RunError(Exception):
    pass


def flat_cells(netlist_text):
    """Cells of the netlist that instantiate none of its other cells (extracted layouts)."""
    blocks = {}
    for block in re.split(r"(?im)^\.ends", netlist_text):
        match = SUBCKT.search(block)
        if match:
            blocks[match.group(1).lower()] = block[match.end():]
    flat = set()
    for name, body in blocks.items():
        used = {words[-1].lower() for words in (line.split() for line in body.splitlines())
                if words and words[0].lower().startswith("x")
                for words in [[word for word in words if "=" not in word]]}
        if not used & set(blocks):
            flat.add(name)
    return flat


def probe_name(path, flat):
    """A hierarchical net name as the netlist holds it: below a flat cell, levels join with _."""
    parts = path.split(".")
    for index, part in enumerate(parts[:-1]):
        if part.lower() in flat:
            return ".".join(parts[:index + 1] + ["_".join(parts[index + 1:])])
    return path


def deck_text(input_v, rref, header, netlist):
    netlist_text = Path(netlist).read_text()
    cells = {name.lower() for name in SUBCKT.findall(netlist_text)}
    instances = {"xinteg1": "integ1", "xinteg2": "integ2"}
    flat = {instance for instance, cell in instances.items()
            if cell in cells and cell in flat_cells(netlist_text)}
    lines = DECK.read_text().splitlines()
    out = [lines[0], Path(header).read_text(), f".include {netlist}"]
    for line in lines[1:]:
        include = INCLUDE.match(line)
        if include:
            path = ROOT / include.group(1)
            text = path.read_text()
            names = {name.lower() for name in SUBCKT.findall(text)}
            if names and names <= cells:
                continue
            out.append(text.replace("$ROOT", str(ROOT)))
            continue
        if line.startswith(".param vin="):
            line = f".param vin={input_v:g} rref={rref:g} t_release=2.5015u"
        if line.startswith(".ic"):
            line = re.sub(r"v\(([^)]+)\)", lambda m: f"v({probe_name(m.group(1), flat)})", line)
        out.append(line)
    return "\n".join(out) + "\n"


def convert(folder, input_v, rref, header, netlist):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(SPICE_INIT) + "\n")
    (folder / "run.sp").write_text(deck_text(input_v, rref, header, netlist))
    with open(folder / "run.log", "w") as log:
        status, cpu_s = slots.run(["ngspice", "-b", "run.sp"], folder, log, ahead=True)
    text = (folder / "run.log").read_text(errors="replace")
    errors = [line for line in text.splitlines() if line.lower().startswith("error")]
    if status != 0 or errors:
        raise RunError(f"{folder}: ngspice exit {status}; {errors[:3]}")
    values = {}
    statistics = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in DECK_FIGURES:
            values[match.group(1)] = float(match.group(2))
        match = STATISTIC.match(line.strip())
        if match:
            statistics[match.group(1)] = float(match.group(2))
    missing = [name for name in DECK_FIGURES if name not in values]
    missing += [label for label in STATISTICS.values() if label not in statistics]
    if missing:
        raise RunError(f"{folder}: no value for {', '.join(missing)}")
    run = {name: statistics[label] for name, label in STATISTICS.items()}
    return dict(input_v=input_v, **values, cpu_s=cpu_s, **run)


def model_codes(folder, header, netlist, inputs):
    """The model's codes at the inputs, from its own block runs of the corner."""
    sys.path.insert(0, str(ROOT))
    from model import loop, parameters

    p, _ = parameters.gather(folder, header, netlist)
    return {input_v: loop.convert(input_v, p).code for input_v in inputs}


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--inputs", type=float, nargs="+", required=True, help="differential inputs, V")
    parser.add_argument("--rref", type=float, default=100, help="reference lead resistance, ohm")
    parser.add_argument("--bow", action="store_true", help="also the bow, from the codes at 0, 0.3 and 0.6 V")
    parser.add_argument("--agree", metavar="CORNER", help="at this corner, also the model's agreement with the codes")
    args = parser.parse_args()
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as missing:
        print(f"conv_run: {missing} is not set; run it as a signoff command bench", file=sys.stderr)
        return 1
    controller = ROOT / "build" / "rtl" / "iadc_ctrl.vvp"
    if not controller.is_file():
        print(f"conv_run: {controller} is missing; build the controller with `make rtl`", file=sys.stderr)
        return 1
    agree = args.agree == corner
    if agree and not all(conv_post.has_input([dict(input_v=v) for v in args.inputs], v) for v in conv_post.AGREE_INPUTS_V):
        print(f"conv_run: the agreement needs conversions at {conv_post.AGREE_INPUTS_V} V", file=sys.stderr)
        return 1
    sys.path.insert(0, str(ROOT))
    from model import blocks, capacitors, front, parameters

    failures = (OSError, RunError, conv_post.RecordError, parameters.ParameterError, blocks.BlockError,
                capacitors.NetlistError, front.FrontError)
    try:
        # one thread for each conversion and one for the model: each waits for slots of its own
        with ThreadPoolExecutor(max_workers=len(args.inputs) + 1) as pool:
            jobs = [pool.submit(convert, folder / f"conversion{index}", input_v, args.rref, header, netlist)
                    for index, input_v in enumerate(args.inputs)]
            model = pool.submit(model_codes, folder / "blocks", header, netlist, conv_post.AGREE_INPUTS_V) if agree else None
            conversions = [job.result() for job in jobs]
            model = model.result() if model else None
        (folder / "conv_record.txt").write_text(
            "\n".join(conv_post.record_line(c) for c in conversions) + "\n")
        result = conv_post.figures(conversions, bow=args.bow)
        if agree:
            transistor = {v: conv_post.code_at(conversions, v) for v in conv_post.AGREE_INPUTS_V}
            result["agree_pct_fs"] = conv_post.agreement_pct_fs(transistor, model)
        result["cpu_max_s"] = max(c["cpu_s"] for c in conversions)
    except failures as error:
        print(f"conv_run: {error}", file=sys.stderr)
        return 1
    lines = conv_post.report(conversions, result)
    if agree:
        lines[len(conversions):len(conversions)] = [
            f"model at {v:+.1f} V: code {model[v]}, transistors {transistor[v]:.0f}" for v in conv_post.AGREE_INPUTS_V]
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
