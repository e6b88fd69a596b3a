import math
from pathlib import Path

import numpy as np
import pytest

from model import blocks, capacitors, combine, figures, front, loop, parameters, timing

CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parent.parent


# known codes of the ideal loop
# W2[65] = sum over j = 1 .. 63 of (64 - j)(u - D1[j]) = 2016 u - S1, so X = 2016 u - S1 and
# CODE = 32 S1 + S2 = 64512 u less step 2's last W1, which is below one code

def test_zero_input_gives_zero():
    conversion = loop.convert(0.0)
    assert conversion.code == 0
    assert not any(conversion.d1) and not any(conversion.d2)


def test_plus_0v3_is_a_whole_step1_code():
    # u = 0.3 / 1.8 = 1/6: 2016 u = 336 = S1, so X = 0 and step 2 sums to 0
    conversion = loop.convert(0.3)
    assert combine.step1_sum(conversion.d1) == 336
    assert combine.step2_sum(conversion.d2) == 0
    assert conversion.code == 10752


def test_minus_0v6_is_a_whole_step1_code():
    # u = -1/3: 2016 u = -672 = S1, X = 0
    conversion = loop.convert(-0.6)
    assert combine.step1_sum(conversion.d1) == -672
    assert conversion.code == -21504


def test_residue_input_comes_from_step2_alone():
    # u = 0.36 mV / 1.8 V = 2e-4; in step 1 Y peaks at (1 + 2*63 + 1953) u = 0.416 < 1/2, so every D1 is 0,
    # S1 = 0 and X = 2016 u = 0.4032; step 2 sums 32 X = 12.9 to the nearest count, 13
    conversion = loop.convert(0.36e-3)
    assert combine.step1_sum(conversion.d1) == 0
    assert conversion.x == pytest.approx(0.4032, rel=1e-9)
    assert conversion.code == 13


@pytest.mark.parametrize("input_v", [0.1, 0.45, -0.123, 0.7999, -0.8])
def test_ideal_codes_within_one_code_of_the_transfer(input_v):
    assert abs(loop.convert(input_v).code - loop.ideal_code(input_v)) < 1.0


def test_swapped_sign_gives_the_negated_code():
    rng = np.random.default_rng(7)
    for input_v in rng.uniform(-0.9, 0.9, 40):
        assert loop.convert(-input_v).code == -loop.convert(input_v).code


def test_swapped_step_input_gives_the_step1_code():
    # step 2 samples the held residue, never the input; the input of clock 64 reaches neither W2[65] nor S1
    changed = loop.convert(lambda index: 0.3 if index < timing.LAST_STEP1 else -0.6)
    assert changed.code == loop.convert(0.3).code
    early = loop.convert(lambda index: 0.3 if index < timing.LAST_WEIGHTED else -0.6)
    assert early.code != loop.convert(0.3).code


def test_combination_weights():
    d1 = [0] * 64
    d1[0] = 1                      # clock 1 weighs 63
    d1[62] = -1                    # clock 63 weighs 1
    d1[63] = 1                     # clock 64 is unused
    d2 = [1] * 5 + [0] * 27
    assert combine.code(d1, d2) == 32 * (63 - 1) + 5
    with pytest.raises(ValueError):
        combine.code(d1[:63], d2)


def test_mode_table():
    assert timing.mode(0) == timing.Mode(1, 0, 0, 0)
    assert timing.mode(64) == timing.Mode(0, 0, 0, 0)
    assert timing.mode(65) == timing.Mode(0, 1, 0, 0)
    assert timing.mode(66) == timing.Mode(0, 1, 1, 0)
    sequence = timing.wake_sequence(2)
    assert len(sequence) == 3 + 2 * 98
    assert sequence[2] == timing.WARM_UP and sequence[3].rst == 1 and sequence[3 + 98].rst == 1


# non-idealities move the codes the way the equations say

def test_low_reference_raises_the_codes():
    low = loop.Parameters(vref=0.9 * (1 - 0.0044))
    assert loop.convert(0.6, low).code - 21504 == pytest.approx(21504 * 0.0044, abs=2)


def test_finite_gain_leaks():
    weak = loop.Parameters(loop_gain1=((0.0, 100.0),), loop_gain2=((0.0, 100.0),))
    assert loop.convert(0.3, weak).code != 10752


def test_clipping_bounds_the_states():
    clipped = loop.Parameters(swing2_v=0.3)
    assert loop.convert(0.45, clipped).w2_peak_v <= 0.3 + 1e-12
    inputs = np.linspace(-0.8, 0.8, 401)
    assert figures.endpoint_inl(inputs, loop.transfer(inputs, clipped)) > 0.03


def test_gain_interpolation_in_db():
    table = ((0.0, 1000.0), (1.0, 10.0))
    assert loop.gain_at(table, 0.5) == pytest.approx(100.0)
    assert loop.gain_at(table, -2.0) == pytest.approx(10.0)


def test_swing_where_the_loop_gain_reaches_0_db():
    assert parameters.swing_of([(0.0, 70.0), (0.7, 50.0), (0.9, 10.0), (1.1, -10.0)]) == pytest.approx(1.0)
    assert parameters.swing_of([(0.0, 70.0), (0.7, 50.0)]) == 0.7


# measurements

def test_endpoint_inl_of_a_bow():
    inputs = np.linspace(-1, 1, 201)
    codes = 1000 * inputs + 64.512 * (1 - inputs ** 2)
    assert figures.endpoint_inl(inputs, codes) == pytest.approx(0.1)
    assert figures.endpoint_inl(inputs[::-1], codes[::-1]) == pytest.approx(0.1)


def test_noise_of_the_ideal_caps():
    # kT/C of 2 pF and 4 pF, both phases and sides: 157 uV a sample, times 0.145 from the step-1 weights
    assert figures.noise_uv(loop.IDEAL) == pytest.approx(22.8, abs=0.3)


def synthetic_waves(kick_plus, kick_minus, input_seen):
    time = np.arange(0, 12e-6, 2e-9)
    clock = np.floor(time / 1e-6).astype(int)
    phase1 = (time % 1e-6) < 0.5e-6
    step1 = phase1 & (clock < 4)
    step2 = phase1 & (clock >= 5)
    decisions = {5: 1, 6: -1, 7: 1, 8: 1, 9: -1, 10: 1, 11: 1}
    w2 = np.full_like(time, 0.2)
    dh = np.zeros_like(time)
    dl = np.zeros_like(time)
    for k, d in decisions.items():
        late = (clock == k) & ~phase1
        dh[late], dl[late] = d > 0, d < 0
        after = (clock == k + 1) & phase1
        w2[after] += kick_plus if d > 0 else kick_minus
    return {"time": time, "v(w2p)": 0.9 + w2 / 2, "v(w2n)": 0.9 - w2 / 2, "v(p1s1)": 1.8 * step1,
            "v(p1s2)": 1.8 * step2, "v(p1a)": 1.8 * ((time % 1e-6) < 0.45e-6), "v(p2)": 1.8 * ~phase1,
            "v(inp)": np.full_like(time, 0.9 + input_seen / 2), "v(inn)": np.full_like(time, 0.9 - input_seen / 2),
            "v(dh)": 1.8 * dh, "v(dl)": 1.8 * dl,
            "i(vrefp)": np.full_like(time, -20e-6), "i(vrefn)": np.full_like(time, 20e-6)}


def test_front_figures_known_answer():
    waves = synthetic_waves(kick_plus=0.5e-3, kick_minus=-4e-3, input_seen=0.1796)
    result = front.figures(waves, dict(input_v=0.18, lead_ohm=100))
    assert result["input_gain"] == pytest.approx(0.1796 / 0.18, rel=1e-4)
    assert result["reference_current_a"] == pytest.approx(20e-6)
    assert result["hold_kick_v"][0] == pytest.approx(0.5e-3, abs=1e-6)
    assert result["hold_kick_v"][1] == pytest.approx(-4e-3, abs=1e-6)
    assert result["hold_step_v"] == pytest.approx((0.0, 0.0), abs=1e-9)


def test_front_figures_swapped_kicks():
    result = front.figures(synthetic_waves(-4e-3, 0.5e-3, 0.18), dict(input_v=0.18, lead_ohm=100))
    assert result["hold_kick_v"][0] == pytest.approx(-4e-3, abs=1e-6)
    assert result["hold_kick_v"][1] == pytest.approx(0.5e-3, abs=1e-6)


def test_front_waveforms_garbled(tmp_path):
    path = tmp_path / "front.txt"
    path.write_text("time v(w2p)\n0 0.9\nnot numbers\n")
    with pytest.raises(front.FrontError):
        front.read(path)
    with pytest.raises(front.FrontError):
        front.read(tmp_path / "missing.txt")


# parameter reading stops on a bad input

def test_garbled_netlist_stops_the_parameters():
    header = ROOT / "tests" / "cases" / "model_header_nocorner.spice"
    with pytest.raises(capacitors.NetlistError, match="MIM cap"):
        capacitors.mim_caps((CASES / "model_netlist_garbled.spice").read_text())
    with pytest.raises(capacitors.NetlistError, match="corner_factor"):
        capacitors.kit_values(header)


def test_netlist_without_integ1_stops(tmp_path):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".subckt ota1 a b\n.ends\n")
    header = tmp_path / "header.spice"
    header.write_text(".param corner_factor=0\n")
    with pytest.raises(capacitors.NetlistError):
        capacitors.integrator_caps(netlist, ROOT / "spice" / "integ2.spice", header)


def test_capacitance_values():
    kit = dict(area=2e-15, bias_um=0.15, mismatch=4.7e-3)
    assert capacitors.value(22.21, 22.21, kit) == pytest.approx(2e-15 * 22.36 ** 2)
    assert capacitors.relative_sigma(22.21, 22.21, kit) == pytest.approx(4.7e-3 / 22.36)
    assert capacitors.parse_value("1.5f") == pytest.approx(1.5e-15)
    with pytest.raises(capacitors.NetlistError):
        capacitors.parse_value("1.5q")


def test_plate_couplings_known_answer():
    # input: (10 - 4)(-0.5) + (0 - 10)(0.5) = -8 fF; dac: (20 - 2)(0.5) + (0 - 20)(-0.5) = 19 fF;
    # zero: (1 - 3)(0.5) + (0.5 - 0)(-0.5) = -1.25 fF, the summing-node cap left out;
    # residue: input's plates as input, dac's plates with the sign of the input: -8 - 19 = -27 fF
    coupling = capacitors.plate_couplings(CASES / "model_integ1_couplings.spice")
    assert coupling["input"] == pytest.approx(-8e-15)
    assert coupling["dac"] == pytest.approx(19e-15)
    assert coupling["zero"] == pytest.approx(-1.25e-15)
    assert coupling["residue"] == pytest.approx(-27e-15)


def test_zero_coupling_moves_the_zero_code_only_by_its_sign():
    # charge on the p top plate on every D = 0 clock acts as a negative input
    p = loop.Parameters(zero_coupling=1e-15)
    assert loop.convert(0.0, p).code < 0
    assert loop.convert(0.0, loop.Parameters(zero_coupling=-1e-15)).code > 0


def test_front_stops_at_a_mode_flip():
    # a step-1 phase in clock 10 after step 2 began: clock 10 and later are not read
    waves = synthetic_waves(kick_plus=0.5e-3, kick_minus=-4e-3, input_seen=0.1796)
    late = (waves["time"] >= 10.1e-6) & ((waves["time"] % 1e-6) < 0.5e-6) & (waves["time"] < 11e-6)
    waves["v(p1s1)"] = waves["v(p1s1)"] + 1.8 * late
    result = front.figures(waves, dict(input_v=0.18, lead_ohm=100))
    assert result["mode_flips"] == 1
    assert result["clocks_read"] in (4, 5)
    assert result["hold_kick_v"][1] == pytest.approx(-4e-3, abs=1e-6)


def test_front_stops_at_a_jump_of_the_held_value():
    waves = synthetic_waves(kick_plus=0.5e-3, kick_minus=-4e-3, input_seen=0.1796)
    jump = waves["time"] >= 10.2e-6
    waves["v(w2p)"] = waves["v(w2p)"] + 0.2 * jump
    result = front.figures(waves, dict(input_v=0.18, lead_ohm=100))
    assert result["mode_flips"] == 1
    assert result["hold_step_v"][1] == pytest.approx(0.0, abs=1e-9)


# block runs shared between the conversion and model benches

def fake_ngspice(calls, status=0):
    def run(argv, cwd, log):
        calls.append(Path(cwd))
        log.write("gain_db = 70.5\n")
        (Path(cwd) / "table.txt").write_text(f"made in {Path(cwd).name}\n")
        return status, 1.0
    return run


def test_same_block_run_is_simulated_once(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(blocks, "MEMO", tmp_path / "memo")
    monkeypatch.setattr(blocks.slots, "run", fake_ngspice(calls))
    first, second, other = (tmp_path / name for name in ("conv", "model", "other"))
    for folder in (first, second, other):
        folder.mkdir()
    assert blocks.simulate(first, "k1") == 0
    assert blocks.simulate(second, "k1") == 0
    assert blocks.simulate(other, "k2") == 0
    assert calls == [first, other]
    assert (second / "run.log").read_text() == "gain_db = 70.5\n"
    assert (second / "table.txt").read_text() == "made in conv\n"
    assert (second / "reused.txt").read_text().strip() == str(first)
    assert not (other / "reused.txt").exists()


def test_failed_block_run_is_not_kept(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(blocks, "MEMO", tmp_path / "memo")
    monkeypatch.setattr(blocks.slots, "run", fake_ngspice(calls, status=1))
    for name in ("a", "b"):
        (tmp_path / name).mkdir()
        assert blocks.simulate(tmp_path / name, "k1") == 1
    assert len(calls) == 2


def test_memo_key_ignores_where_the_netlist_lies(tmp_path):
    text = "* cells\n.subckt ota1 a b\nm1 a b 0 0 nfet w=1 l=1\n.ends\n"
    netlists = []
    for name, title in (("conv", "* The cells of bench conv"), ("model", "* The cells of bench model")):
        (tmp_path / name).mkdir()
        netlists.append(tmp_path / name / "cells.spice")
        netlists[-1].write_text(f"{title}\n{text}")
    decks = [f"ota1 loop\n.include {netlist}\n.tran 1n 1u\n" for netlist in netlists]
    assert blocks.memo_key(decks[0], netlists[0]) == blocks.memo_key(decks[1], netlists[1])
    netlists[1].write_text(text.replace("w=1", "w=2"))
    assert blocks.memo_key(decks[0], netlists[0]) != blocks.memo_key(decks[1], netlists[1])
    assert blocks.memo_key(decks[0], netlists[0]) != blocks.memo_key(decks[0].replace("1u", "2u"), netlists[0])
