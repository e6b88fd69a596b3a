"""Block runs for the model: the project's benches, composed with signoff's header and netlist."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import conv_run  # noqa: E402
import slots  # noqa: E402

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
HIERARCHICAL = re.compile(r"\b(x\w+(?:\.\w+)+)")
SPICE_INIT = conv_run.SPICE_INIT


class BlockError(Exception):
    pass


def compose(deck, header, netlist, edits=()):
    """Deck text with the corner's header and netlist; cells already in the netlist are not included again.

    Inner nets below a flat (extracted) cell are renamed as the netlist holds them. `edits` is a list
    of (pattern, replacement) applied to the deck, each of which must match.
    """
    netlist_text = Path(netlist).read_text()
    cells = {name.lower() for name in conv_run.SUBCKT.findall(netlist_text)}
    flat = {"xint1", "xinteg1"} if "integ1" in conv_run.flat_cells(netlist_text) else set()
    text = Path(deck).read_text()
    for pattern, replacement in edits:
        text, count = re.subn(pattern, replacement, text, flags=re.MULTILINE | re.DOTALL)
        if count == 0:
            raise BlockError(f"{Path(deck).name}: no match for {pattern!r}")
    lines = text.splitlines()
    out = [lines[0], Path(header).read_text(), f".include {netlist}"]
    for line in lines[1:]:
        include = conv_run.INCLUDE.match(line)
        if include:
            included = (ROOT / include.group(1)).read_text()
            names = {name.lower() for name in conv_run.SUBCKT.findall(included)}
            if not (names and names <= cells):
                out.append(included)
            continue
        if flat and not line.lstrip().startswith("*"):
            line = HIERARCHICAL.sub(lambda match: conv_run.probe_name(match.group(1), flat), line)
        out.append(line)
    return "\n".join(out) + "\n"


def run(folder, deck, header, netlist, edits=(), names=()):
    """Run one composed deck in its own folder, in a slot of the machine's pool; return its printed
    figures, which must include `names`."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(SPICE_INIT) + "\n")
    (folder / "run.sp").write_text(compose(deck, header, netlist, edits))
    with open(folder / "run.log", "w") as log:
        status, _ = slots.run(["ngspice", "-b", "run.sp"], folder, log)
    text = (folder / "run.log").read_text(errors="replace")
    errors = [line for line in text.splitlines() if line.lower().startswith("error")]
    if status != 0 or errors:
        raise BlockError(f"{folder}: ngspice exit {status}; {errors[:3]}")
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BlockError(f"{folder}: unreadable figure: {line.strip()}")
    missing = [name for name in names if name not in figures]
    if missing:
        raise BlockError(f"{folder}: no value for {', '.join(missing)}")
    return figures
