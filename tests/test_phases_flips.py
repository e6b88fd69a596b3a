import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FIGURES = ("mode_flips", "clocks_checked", "rst_clocks", "hold_clocks", "step2_clocks", "pre_clocks",
           "flop_clock_gap_ns", "flop_clock_overlap_ns")


def run(name):
    """The shared measurement on a stub deck of tests/cases."""
    return subprocess.run(["ngspice", "-b", f"tests/cases/phases_flips_{name}.sp"], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


def figures(result):
    found = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", result.stdout):
        if name in FIGURES:
            assert name not in found, f"{name} printed twice"
            found[name] = float(value)
    return found


def measured(name):
    result = run(name)
    assert result.returncode == 0, result.stdout + result.stderr
    found = figures(result)
    assert set(found) == set(FIGURES), result.stdout
    return found, result.stdout


def test_a_clean_pattern_reads_no_flip_and_every_mode():
    found, _ = measured("clean")
    assert found["mode_flips"] == 0
    assert found["clocks_checked"] == 5
    assert (found["rst_clocks"], found["hold_clocks"], found["step2_clocks"], found["pre_clocks"]) == (2, 2, 1, 1)
    assert found["flop_clock_gap_ns"] == pytest.approx(28, abs=0.01)
    assert found["flop_clock_overlap_ns"] == 0


def test_a_flip_between_updates_is_counted_once():
    found, text = measured("flip")
    assert found["mode_flips"] == 1
    assert re.search(r"(?m)^flip: x1\.holdq in the clock from 3\.5025 us", text)


def test_a_dip_short_of_mid_rail_is_no_flip():
    found, _ = measured("glitch")
    assert found["mode_flips"] == 0
    assert found["clocks_checked"] == 5


def test_overlapping_flop_clocks_are_measured():
    found, _ = measured("overlap")
    assert found["flop_clock_gap_ns"] == pytest.approx(-2, abs=0.01)
    assert found["flop_clock_overlap_ns"] == pytest.approx(2, abs=0.01)
    assert found["mode_flips"] == 0


@pytest.mark.parametrize("name, cause", [
    ("no_holdq", "no waveform of x1.holdq"),
    ("no_window", "no capture or update clock edge in the clock from 3.0025"),
])
def test_a_missing_node_or_a_failed_measure_gives_no_figure(name, cause):
    result = run(name)
    assert result.returncode != 0
    assert figures(result) == {}
    assert f"Error: phases_flips: {cause}" in result.stdout
