"""The front end and the held residue from one run of the hold bench, cut short.

The hold bench converts four step-1 clocks of a 0.18 V input through the input leads, holds the residue,
and drives step 2 with a D2 pattern of +1 and -1. Its waveforms give the input at the sampling caps, the
reference current through the leads, and what W2' does after each step-2 decision.
"""

import re
from pathlib import Path

import numpy as np

integrate = getattr(np, "trapezoid", None) or np.trapz

from . import blocks

DECK = blocks.ROOT / "benches" / "integ2_hold.sp"
STOP_US = 21
# a held value that moves this much in one clock has been integrated or reset, not kicked
FLIP_V = 0.05
VECTORS = ["v(w2p)", "v(w2n)", "v(p1s1)", "v(p1s2)", "v(p1a)", "v(p2)", "v(inp)", "v(inn)", "v(dh)", "v(dl)",
           "i(vrefp)", "i(vrefn)"]
SAVE = f".save {' '.join(VECTORS)}"
CONTROL = f""".control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20n {STOP_US}u 0 2n
wrdata front.txt {' '.join(VECTORS)}
let points = length(time)
echo "front_points = $&points"
.endc
.end
"""


class FrontError(Exception):
    pass


def source_value(text, pattern):
    match = re.search(pattern, text, re.MULTILINE)
    if not match:
        raise FrontError(f"the hold bench has no line matching {pattern!r}")
    return float(match.group(1))


def run(folder, header, netlist):
    # the deck's own options (gear integration) stay: under the plain trapezoid the mode flops tipped
    edits = [(r"^\.save .*?$", SAVE), (r"^\.control.*?^\.end\s*$", CONTROL)]
    blocks.run(folder, DECK, header, netlist, edits, names=["front_points"])
    text = DECK.read_text()
    bench = dict(input_v=source_value(text, r"^vinp inp_src 0 (\S+)") - source_value(text, r"^vinn inn_src 0 (\S+)"),
                 lead_ohm=source_value(text, r"^rrefp refp_src refp (\S+)"))
    return figures(read(Path(folder) / "front.txt"), bench)


def read(path):
    try:
        lines = Path(path).read_text().splitlines()
        names = lines[0].split()
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except (OSError, IndexError, ValueError) as error:
        raise FrontError(f"{path}: unreadable waveforms ({error})")
    if data.ndim != 2 or data.shape[1] != len(names) or len(data) < 100:
        raise FrontError(f"{path}: unreadable waveforms")
    return {name: data[:, index] for index, name in enumerate(names)}


def crossings(time, signal, level, rising):
    above = signal > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    return time[index] + (level - signal[index]) * (time[index + 1] - time[index]) / (signal[index + 1] - signal[index])


def at(time, signal, moment):
    if not time[0] <= moment <= time[-1]:
        raise FrontError(f"no waveform at {moment * 1e6:.3f} us")
    return float(np.interp(moment, time, signal))


def figures(waves, bench):
    """Input gain, reference current and the step-2 figures of the held residue."""
    time = waves["time"]
    half = 0.5 * float(np.max(waves["v(p1s2)"]))
    w2 = waves["v(w2p)"] - waves["v(w2n)"]
    step1 = crossings(time, waves["v(p1s1)"], half, True)
    step2 = crossings(time, waves["v(p1s2)"], half, True)
    samples = crossings(time, waves["v(p1a)"], half, False)
    if len(step2) == 0:
        raise FrontError("no step-2 clock in the waveforms")

    # A mode that tips in a long run (a step-1 phase after step 2 has begun), or a jump of the held
    # value, ends the clocks that are read; the phase generator's latches are held to no flip by the
    # mode-flips bench, and this keeps a tip from reading as a hold error.
    relapse = step1[step1 > step2[0]]
    end = relapse[0] if len(relapse) else np.inf
    step1 = step1[step1 < step2[0]]
    step2 = step2[step2 + 1e-6 <= end]
    if len(step1) < 2 or len(step2) < 4:
        raise FrontError(f"{len(step1)} step-1 and {len(step2)} step-2 clocks in the waveforms")

    # input at the sampling caps on the last step-1 clock
    sample = samples[samples > step1[-1]][0] - 2e-9
    input_seen = at(time, waves["v(inp)"] - waves["v(inn)"], sample)

    # reference current, averaged over whole step-2 clocks
    period = float(np.median(np.diff(step2)))
    start, stop = step2[1], step2[1] + period * int((time[-1] - step2[1]) / period)
    window = (time >= start) & (time <= stop)
    span = time[window][-1] - time[window][0]
    current = -integrate(waves["i(vrefp)"][window], time[window]) / span
    current_n = integrate(waves["i(vrefn)"][window], time[window]) / span

    # W2' at the end of each step-2 phi1, and late in phi2, against the decision of the clock before
    held = at(time, w2, step2[0] - 30e-9)
    late, sampled, decisions = [], [], []
    flips = int(len(relapse) > 0)
    for rise in step2:
        if rise + 0.95e-6 > time[-1]:
            break
        value = at(time, w2, rise + 0.95e-6)
        if late and abs(value - late[-1]) > FLIP_V:
            flips = 1
            break
        sampled.append(at(time, w2, samples[samples > rise][0] - 2e-9))
        late.append(value)
        high, low = at(time, waves["v(dh)"], rise + 0.9e-6), at(time, waves["v(dl)"], rise + 0.9e-6)
        decisions.append(int(high > half) - int(low > half))
    kick, step = {1: [], -1: []}, {1: [], -1: []}
    for m in range(1, len(late)):
        previous = decisions[m - 1]
        if previous:
            kick[previous].append(sampled[m] - late[m - 1])
            step[previous].append(late[m] - late[m - 1])
    if not all(kick.values()):
        raise FrontError(f"step-2 decisions {decisions} lack a +1 or a -1 before a later clock")
    return dict(input_gain=input_seen / bench["input_v"], reference_current_a=0.5 * (current + current_n),
                lead_ohm=bench["lead_ohm"], held_v=held,
                hold_kick_v=(float(np.mean(kick[1])), float(np.mean(kick[-1]))),
                hold_step_v=(float(np.mean(step[1])), float(np.mean(step[-1]))),
                decisions=decisions, clocks_read=len(late), mode_flips=flips)
