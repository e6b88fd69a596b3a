"""Results table of the README, from the run folders of the last `signoff run`.

Reads each configuration's rows (its own file and the files it includes), the verdict of each row
in build/signoff/NAME/report.json, and each row's figure from the logs of its run folders
(build/signoff/NAME/spec/BENCH/CORNER*/run.log or command.log, the last `name = value` line).
A row with `at` ranges shows, for each process corner, the worst of its runs at those crossings.
The table goes between the two results markers of README.md and of doc/datasheet.md.

    python3 doc/results.py signoff/iadc.toml signoff/integ1.toml
"""
import json
import os
import re
import sys
import tomllib

BEGIN = "<!-- results: written by doc/results.py from the run folders; do not edit by hand -->"
END = "<!-- end of results -->"


class ResultsError(Exception):
    pass


def load_config(path):
    """A configuration with its included files, rows and benches added up."""
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    includes = config.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    rows, benches = list(config.get("spec", [])), list(config.get("bench", []))
    corners = [corner["name"] for corner in config.get("corner", [])]
    drawn = [cell["name"] for cell in config.get("cell", []) if "layout" in cell]
    for include in includes:
        with open(include, "rb") as handle:
            part = tomllib.load(handle)
        rows += part.get("spec", [])
        benches += part.get("bench", [])
        corners += [corner["name"] for corner in part.get("corner", [])]
    name = config.get("name", os.path.splitext(os.path.basename(path))[0])
    return name, corners, drawn, rows, {bench["name"]: bench for bench in benches}


MODEL_BENCHES = ("model",)
MODEL_FIGURES = ("conv.agree_pct_fs",)
LOGIC_SOURCES = {"logic": "controller RTL in Icarus", "flow": "routed controller"}


def source_of(bench, drawn, figure=""):
    """Whether a figure comes from the model, the controller, the extracted first integrator or schematics."""
    if bench["name"] in LOGIC_SOURCES:
        return LOGIC_SOURCES[bench["name"]]
    if bench["name"] in MODEL_BENCHES:
        return "model, from blocks with extracted integ1"
    if figure in MODEL_FIGURES:
        return "model and extracted integ1"
    if "integ1" not in drawn:
        return "schematic"
    if "integ1" in bench.get("cell", []):
        return "extracted integ1"
    deck = bench.get("deck")
    if deck and os.path.exists(deck):
        with open(deck) as handle:
            if "spice/integ1.spice" in handle.read():
                return "extracted integ1"
    return "schematic"


def figure_in(folder, figure):
    """The last value that a run folder's log prints for a figure, or None."""
    pattern = re.compile(rf"^\s*{re.escape(figure)}\s*=\s*([-+0-9.eE]+)\s*$")
    value = None
    for log in ("command.log", "run.log"):
        path = os.path.join(folder, log)
        if not os.path.exists(path):
            continue
        with open(path, errors="replace") as handle:
            for line in handle:
                match = pattern.match(line)
                if match:
                    value = float(match.group(1))
    return value


def worst(values, row):
    """The value of a set of runs that lies nearest to, or furthest past, the row's limit."""
    if "max" in row and "min" not in row:
        return max(values)
    if "min" in row and "max" not in row:
        return min(values)
    middle = (row["min"] + row["max"]) / 2
    return max(values, key=lambda value: abs(value - middle))


def corner_value(run_root, row, corner):
    bench, figure = row["figure"].split(".", 1)
    folder = os.path.join(run_root, "spec", bench)
    if not os.path.isdir(folder):
        return None
    runs = [entry for entry in os.listdir(folder)
            if entry == corner or ("at" in row and entry.startswith(corner + "_"))]
    if not runs and len(os.listdir(folder)) == 1:
        runs = os.listdir(folder)
    values = [figure_in(os.path.join(folder, entry), figure) for entry in sorted(runs)]
    values = [value for value in values if value is not None]
    if not values:
        return None
    return worst(values, row)


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g} {unit}".strip()
    if "max" in row:
        return f"at most {row['max']:g} {unit}".strip()
    return f"at least {row['min']:g} {unit}".strip()


def table(path):
    """One configuration's rows, a column for each of its corners."""
    name, corners, drawn, rows, benches = load_config(path)
    run_root = os.path.join("build", "signoff", name)
    report_path = os.path.join(run_root, "report.json")
    if not os.path.exists(report_path):
        raise ResultsError(f"{report_path} is missing: run `signoff run {path}` first")
    with open(report_path) as handle:
        report = json.load(handle)
    verdicts = {item["name"]: item["status"]
                for item in report["checks"].get("spec", {}).get("items", [])}
    lines = [f"{name} ({path}), verdict {report['verdict']}:", "",
             "| row | limit | source | " + " | ".join(corners) + " | verdict |",
             "|---|---|---|" + "---|" * len(corners) + "---|"]
    for row in rows:
        if "figure" not in row:
            continue
        bench = row["figure"].split(".", 1)[0]
        if bench not in benches:
            cells, source = ["not built"] * len(corners), "none"
        else:
            source = source_of(benches[bench], drawn, row["figure"])
            runs_at = row.get("corners", corners)
            cells = []
            for corner in corners:
                if corner not in runs_at:
                    cells.append("")
                    continue
                value = corner_value(run_root, row, corner)
                cells.append("no value" if value is None else f"{value:.4g}")
        ranges = " (1.7 to 1.9 V, -40 to 85 C)" if "at" in row else ""
        verdict = verdicts.get(row["name"], "not judged")
        lines.append(f"| {row['name']}{ranges} | {limit_text(row)} | {source} | "
                     + " | ".join(cells) + f" | {verdict} |")
    return lines + [""]


DOCUMENTS = ("README.md", "doc/datasheet.md")


def main():
    configs = sys.argv[1:] or ["signoff/iadc.toml", "signoff/integ1.toml"]
    try:
        lines = [line for path in configs for line in table(path)]
        texts = {}
        for document in DOCUMENTS:
            with open(document) as handle:
                text = handle.read()
            if BEGIN not in text or END not in text:
                raise ResultsError(f"{document} has no results markers")
            head, rest = text.split(BEGIN, 1)
            _, tail = rest.split(END, 1)
            texts[document] = head + BEGIN + "\n" + "\n".join(lines) + "\n" + END + tail
    except (OSError, ResultsError, KeyError, ValueError) as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    for document, text in texts.items():
        with open(document, "w") as handle:
            handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
