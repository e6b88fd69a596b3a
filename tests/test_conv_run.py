import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import conv_run  # noqa: E402

HIERARCHICAL = """.subckt ota1 vdd vss inp
xm1 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1
.ends
.subckt integ1 vdd vss inp
xota vdd vss inp ota1
.ends
"""
FLAT = """.subckt integ1 vdd vss inp
xm1 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1
xc1 a b sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends
"""
STATISTICS_LOG = """Transient iterations = 392066
Accepted timepoints = 75607
Rejected timepoints = 30199
Transient analysis time = 1577.2
"""
FULL_LOG = "\n".join(f"{name} = 1" for name in conv_run.DECK_FIGURES) + "\n" + STATISTICS_LOG


def test_a_cell_holding_another_cell_is_not_flat():
    assert conv_run.flat_cells(HIERARCHICAL) == {"ota1"}
    assert conv_run.flat_cells(FLAT) == {"integ1"}


def test_names_below_a_flat_cell_are_joined():
    assert conv_run.probe_name("xmod.xinteg1.xota.foldp", {"xinteg1"}) == "xmod.xinteg1.xota_foldp"
    assert conv_run.probe_name("xmod.xinteg2.xota.foldp", {"xinteg1"}) == "xmod.xinteg2.xota.foldp"


def test_the_deck_takes_its_input_and_drops_what_the_netlist_holds(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* corner\n")
    netlist.write_text(FLAT)
    text = conv_run.deck_text(-0.25, 1000, header, netlist)
    assert ".param vin=-0.25 rref=1000 t_release=2.5015u" in text
    assert ".subckt integ1" not in text
    assert "v(xmod.xinteg1.xota_foldp)" in text
    assert "v(xmod.xinteg2.xota.foldp)" in text
    assert "$ROOT" not in text


def fake_ngspice(log_text, status=0, cpu_s=1500.0, queued=None):
    def run(command, cwd, log, ahead=False):
        if queued is not None:
            queued.append(ahead)
        log.write(log_text)
        return status, cpu_s
    return run


@pytest.mark.parametrize("log_text, status", [
    (FULL_LOG.replace("code = 1\n", ""), 0),
    (FULL_LOG.replace("Rejected timepoints = 30199\n", ""), 0),
    (FULL_LOG.replace("Accepted timepoints = 75607", "Accepted timepoints = many"), 0),
    (FULL_LOG + "Error: measure w2_at97 failed\n", 0),
    (FULL_LOG, 1),
    ("", 0),
])
def test_a_run_that_fails_or_misses_a_figure_is_an_error(tmp_path, monkeypatch, log_text, status):
    (tmp_path / "header.spice").write_text("")
    (tmp_path / "cells.spice").write_text(FLAT)
    monkeypatch.setattr(conv_run.slots, "run", fake_ngspice(log_text, status))
    with pytest.raises(conv_run.RunError):
        conv_run.convert(tmp_path / "run", 0.3, 100, tmp_path / "header.spice", tmp_path / "cells.spice")


def test_a_whole_run_gives_every_figure(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text("")
    (tmp_path / "cells.spice").write_text(FLAT)
    queued = []
    monkeypatch.setattr(conv_run.slots, "run", fake_ngspice(FULL_LOG, queued=queued))
    values = conv_run.convert(tmp_path / "run", 0.3, 100, tmp_path / "header.spice", tmp_path / "cells.spice")
    assert queued == [True]
    assert values["input_v"] == 0.3
    assert set(conv_run.DECK_FIGURES) <= set(values)
    assert values["cpu_s"] == 1500.0
    assert (values["points"], values["rejected"], values["iterations"]) == (75607, 30199, 392066)


CODES = {-0.6: -21442, 0.0: 36, 0.00036: 49, 0.3: 10777, 0.6: 21511}


def fake_convert(cpu):
    def convert(folder, input_v, rref, header, netlist):
        values = {name: 1.0 for name in conv_run.DECK_FIGURES}
        values.update(code=CODES[input_v], last_settled=0, cpu_s=cpu[input_v], points=1, rejected=0, iterations=1)
        return dict(input_v=input_v, **values)
    return convert


def run_main(tmp_path, monkeypatch, capsys, corner, arguments, cpu=None, model=None):
    for name, text in (("header.spice", ""), ("cells.spice", FLAT)):
        (tmp_path / name).write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    monkeypatch.setattr(conv_run, "convert", fake_convert(cpu or {v: 100.0 for v in CODES}))
    monkeypatch.setattr(conv_run, "model_codes", lambda folder, header, netlist, inputs: model)
    monkeypatch.setattr(sys, "argv", ["conv_run.py", *arguments])
    status = conv_run.main()
    return status, dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)


INPUTS = ["--bow", "--inputs", "-0.6", "0", "0.00036", "0.3", "0.6"]


def test_the_agreement_is_printed_at_its_corner(tmp_path, monkeypatch, capsys):
    # the model's codes at -0.6 and 0.6 V sit 3 and 7 codes off the conversions', after the zero codes
    model = {-0.6: -21442 - 20 + 3, 0.0: 36 - 20, 0.6: 21511 - 20 - 7}
    status, figures = run_main(tmp_path, monkeypatch, capsys, "tt", INPUTS + ["--agree", "tt"], model=model)
    assert status == 0
    assert float(figures["agree_pct_fs"]) == pytest.approx(100 * 7 / 64512, rel=1e-5)


def test_no_agreement_at_another_corner(tmp_path, monkeypatch, capsys):
    status, figures = run_main(tmp_path, monkeypatch, capsys, "ss_cold", INPUTS + ["--agree", "tt"])
    assert status == 0
    assert "agree_pct_fs" not in figures
    assert "bow_pct_fs" in figures


def test_the_agreement_without_its_inputs_fails(tmp_path, monkeypatch, capsys):
    status, figures = run_main(tmp_path, monkeypatch, capsys, "tt", ["--inputs", "0", "0.3", "--agree", "tt"])
    assert status != 0
    assert not figures


@pytest.mark.parametrize("slow", [-0.6, 0.6])
def test_the_largest_cpu_is_printed_wherever_it_is(tmp_path, monkeypatch, capsys, slow):
    cpu = {v: 100.0 for v in CODES} | {slow: 1900.0}
    status, figures = run_main(tmp_path, monkeypatch, capsys, "ff_hot", INPUTS, cpu=cpu)
    assert status == 0
    assert float(figures["cpu_max_s"]) == 1900.0


def test_a_run_without_its_corner_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setattr(sys, "argv", ["conv_run.py", *INPUTS])
    assert conv_run.main() != 0
