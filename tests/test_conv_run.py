import subprocess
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
FULL_LOG = "\n".join(f"{name} = 1" for name in conv_run.DECK_FIGURES) + "\n"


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


def fake_ngspice(log_text, status=0):
    def run(command, cwd, stdout, stderr):
        stdout.write(log_text)
        return subprocess.CompletedProcess(command, status)
    return run


@pytest.mark.parametrize("log_text, status", [
    (FULL_LOG.replace("code = 1\n", ""), 0),
    (FULL_LOG + "Error: measure w2_at97 failed\n", 0),
    (FULL_LOG, 1),
    ("", 0),
])
def test_a_run_that_fails_or_misses_a_figure_is_an_error(tmp_path, monkeypatch, log_text, status):
    (tmp_path / "header.spice").write_text("")
    (tmp_path / "cells.spice").write_text(FLAT)
    monkeypatch.setattr(conv_run.subprocess, "run", fake_ngspice(log_text, status))
    with pytest.raises(conv_run.RunError):
        conv_run.convert(tmp_path / "run", 0.3, 100, tmp_path / "header.spice", tmp_path / "cells.spice")


def test_a_whole_run_gives_every_figure(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text("")
    (tmp_path / "cells.spice").write_text(FLAT)
    monkeypatch.setattr(conv_run.subprocess, "run", fake_ngspice(FULL_LOG))
    values = conv_run.convert(tmp_path / "run", 0.3, 100, tmp_path / "header.spice", tmp_path / "cells.spice")
    assert values["input_v"] == 0.3
    assert set(conv_run.DECK_FIGURES) <= set(values)
