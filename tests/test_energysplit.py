import sys
import pathlib

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import energysplit  # noqa: E402
from readcheck import CheckError  # noqa: E402
from rawfile import write_raw  # noqa: E402

NETLIST = """* extracted
.subckt tulse_replica RWL CODE0 CODE1 CODE2 SAE VDD VSS
X0 net1 rwl0 rbl VSS sky130_fd_pr__nfet_01v8 ad=0.36 pd=3.1 as=0.36 ps=3.1 w=1.26 l=0.15
X9 rbl VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 VSS rbl 5f
C1 rbl rwl0 1.5e-15
C2 VDD VSS 80f
.ends
"""


def test_capacitance_adds_wiring_and_mim():
    # 2 fF/um2 on (10 + 0.15) um squared, and 6.5 fF of wiring
    expected = 2e-15 * 10.15 ** 2 + 6.5e-15
    assert energysplit.bitline_capacitance(NETLIST) == pytest.approx(expected, rel=1e-9)


def test_recharge_counts_rises_at_the_supply_level():
    time = np.linspace(0, 4e-9, 401)
    # two falls from 1 V to 0 and two recharges, supply 2 V
    bitline = np.abs(np.sin(np.pi * time / 2e-9))
    supply = np.full_like(time, 2.0)
    energy = energysplit.recharge_energy(time, bitline, supply, 0, 4e-9, 100e-15)
    assert energy == pytest.approx(2 * 100e-15 * 1.0 * 2.0, rel=0.02)


def test_recharge_ignores_falls():
    time = np.linspace(0, 1e-9, 11)
    falling = np.linspace(1.0, 0.0, 11)
    assert energysplit.recharge_energy(time, falling, np.ones(11), 0, 1e-9, 1e-12) == 0


def test_missing_mim_fails():
    with pytest.raises(CheckError):
        energysplit.bitline_capacitance(NETLIST.replace("sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__res_generic_m1"))


def test_garbled_capacitor_fails():
    with pytest.raises(CheckError):
        energysplit.bitline_capacitance(NETLIST.replace("5f", "5q"))


def test_whole_run(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 400e-9, 4001)
    bitline = 0.9 + 0.9 * np.cos(2 * np.pi * time / 20e-9)
    write_raw(tmp_path / "power.raw", {"time": time, "v(vdd)": np.full_like(time, 1.8),
                                       "v(xcore.xreplica.rbl)": bitline})
    (tmp_path / "cells.spice").write_text(NETLIST)
    # ngspice prints the echoed figures with a capital E
    (tmp_path / "run.log").write_text("energy_periph_j = 4E-11\nenergy_array_j = 2.0E-11\n"
                                      "window_from_s = 0\nwindow_to_s = 4e-07\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert energysplit.main(["--raw", "power.raw"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    capacitance = 2e-15 * 10.15 ** 2 + 6.5e-15
    # each cycle recharges 1.8 V at 1.8 V
    replica = capacitance * 1.8 * 1.8 * 1e12
    assert float(figures["energy_replica_pj"]) == pytest.approx(replica, rel=0.02)
    assert float(figures["energy_array_pj"]) == pytest.approx(1.0)
    assert float(figures["energy_rest_pj"]) == pytest.approx(2.0 - replica, rel=0.02)


def test_missing_deck_figure_fails(tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text("energy_array_j = 2e-11\n")
    (tmp_path / "cells.spice").write_text(NETLIST)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert energysplit.main(["--raw", "power.raw"]) == 1
