import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))

import lump_coupling  # noqa: E402

NETLIST = """* tulse_array, extracted by Magic
.subckt tulse_array BL0 WL0 VDDA VSS
X0 xr0c0_q WL0 BL0 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
Cw0 BL0 xr0c0_q 2e-15
Cw1 BL0 VSS 10e-15
Cw2 VDDA BL0 1e-15
Cw3 WL0 BL0 0.5e-15
Cw4 VDDA VSS 4e-15
.ends
"""


def capacitors(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("C"):
            name, first, second, farads = line.split()
            found[(first, second)] = found.get((first, second), 0.0) + float(farads)
    return found


def test_coupling_counts_in_full_on_both_sides():
    found = capacitors(lump_coupling.lump(NETLIST))
    assert found[("BL0", "VSS")] == pytest.approx(12.5e-15)
    assert found[("BL0", "VDDA")] == pytest.approx(1e-15)
    assert found[("xr0c0_q", "VSS")] == pytest.approx(2e-15)
    assert found[("WL0", "VSS")] == pytest.approx(0.5e-15)
    assert found[("VDDA", "VSS")] == pytest.approx(4e-15)
    assert len(found) == 5


def test_total_grows_by_the_coupling_only():
    before = sum(capacitors(NETLIST).values())
    after = sum(capacitors(lump_coupling.lump(NETLIST)).values())
    assert after == pytest.approx(before + 2.5e-15)


def test_devices_and_ports_kept():
    text = lump_coupling.lump(NETLIST)
    assert ".subckt tulse_array BL0 WL0 VDDA VSS" in text
    assert "X0 xr0c0_q WL0 BL0 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15" in text
    assert text.rstrip().endswith(".ends")


@pytest.mark.parametrize("broken, message", [
    (NETLIST.replace("0.5e-15", "half"), "not a number"),
    (NETLIST.replace("Cw3 WL0 BL0 0.5e-15", "Cw3 WL0 0.5e-15"), "not 'name node node value'"),
    ("\n".join(line for line in NETLIST.splitlines() if not line.startswith("C")), "no capacitor"),
    (NETLIST.replace(".ends", ""), "one subcircuit"),
])
def test_garbled_netlists_fail(broken, message):
    with pytest.raises(lump_coupling.LumpError, match=message):
        lump_coupling.lump(broken)


def test_missing_file_fails(tmp_path):
    assert lump_coupling.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
