"""Block runs for the model: the project's benches, composed with signoff's header and netlist."""

import fcntl
import hashlib
import re
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import conv_run  # noqa: E402
import slots  # noqa: E402

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
HIERARCHICAL = re.compile(r"\b(x\w+(?:\.\w+)+)")
SPICE_INIT = conv_run.SPICE_INIT
MEMO = ROOT / "build" / "block-runs"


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
    deck_text = compose(deck, header, netlist, edits)
    (folder / ".spiceinit").write_text("\n".join(SPICE_INIT) + "\n")
    (folder / "run.sp").write_text(deck_text)
    status = simulate(folder, memo_key(deck_text, netlist))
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


def memo_key(deck_text, netlist):
    """Equal for the same deck on the same cells, wherever signoff wrote the netlist."""
    cells = [line for line in Path(netlist).read_text().splitlines() if not line.startswith("*")]
    digest = hashlib.sha256()
    for part in (deck_text.replace(str(netlist), "NETLIST"), "\n".join(cells), "\n".join(SPICE_INIT)):
        digest.update(part.encode())
        digest.update(b"\0")
    return digest.hexdigest()[:32]


def simulate(folder, key):
    """Run the folder's deck, or copy the files of the same run made earlier; its exit status.

    The conversion bench's agreement and the model bench need the same block runs at the typical
    corner at the same time. The one that takes the key's lock first runs ngspice, and the other waits
    on the lock, holding no slot of the pool.
    """
    memo = MEMO / key
    memo.mkdir(parents=True, exist_ok=True)
    with open(memo / "lock", "a") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        kept = memo / "files"
        if kept.is_dir():
            shutil.copytree(kept, folder, dirs_exist_ok=True)
            (folder / "reused.txt").write_text(f"{(memo / 'source.txt').read_text().strip()}\n")
            return 0
        with open(folder / "run.log", "w") as log:
            status, _ = slots.run(["ngspice", "-b", "run.sp"], folder, log)
        if status == 0:
            shutil.rmtree(memo / "partial", ignore_errors=True)
            shutil.copytree(folder, memo / "partial", ignore=shutil.ignore_patterns("run.sp", ".spiceinit"))
            (memo / "source.txt").write_text(f"{folder}\n")
            (memo / "partial").rename(kept)
        return status
