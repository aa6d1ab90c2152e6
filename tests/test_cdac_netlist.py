# ==============================================================================
# test_cdac_netlist.py           CDAC capacitance summed from the netlist
# ==============================================================================

from pathlib import Path

import pytest

from madtdc import cdac
from madtdc.calibration import DESIGN_WEIGHTS

NETLIST = Path(__file__).resolve().parent.parent / "build" / "netlist" / "cdac_array.spice"
UNIT_TT = 1.5e-15 * 1.44 + 40e-18 * 4.8


@pytest.fixture(scope="module")
def netlist():
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing: run make netlist first")
    return NETLIST.read_text()


def test_every_unit_is_its_own_instance(netlist):
    counts = {net: len(sizes) for net, sizes in cdac.units(netlist).items()}
    assert counts == {f"bot{bit}": weight for bit, weight in enumerate(DESIGN_WEIGHTS)}


@pytest.mark.parametrize("corner", ["tt", "slow", "fast"])
def test_each_side_holds_at_least_1_pf(netlist, corner):
    side = sum(cdac.bit_capacitance(netlist, corner).values())
    print(f"{corner}: {side * 1e12:.3f} pF a side")
    assert side >= 1e-12


def test_unit_at_typical():
    text = ".subckt cdac_array top bot0\nxc0 top bot0 cap_cmim w=1.2e-6 l=1.2e-6 m=1\n.ends\n"
    assert cdac.bit_capacitance(text, "tt")["bot0"] == pytest.approx(UNIT_TT, rel=1e-9)


def test_corners_in_order():
    text = ".subckt cdac_array top bot0\nxc0 top bot0 cap_cmim w=1.2e-6 l=1.2e-6 m=1\n.ends\n"
    fast, tt, slow = (cdac.bit_capacitance(text, c)["bot0"] for c in ("fast", "tt", "slow"))
    assert fast < tt < slow


def test_shared_mismatch_draw_fails():
    text = ".subckt cdac_array top bot0\nxc0 top bot0 cap_cmim w=1.2e-6 l=1.2e-6 m=4\n.ends\n"
    with pytest.raises(cdac.NetlistError):
        cdac.units(text)


def test_reversed_plate_fails():
    text = ".subckt cdac_array top bot0\nxc0 bot0 top cap_cmim w=1.2e-6 l=1.2e-6 m=1\n.ends\n"
    with pytest.raises(cdac.NetlistError):
        cdac.units(text)


def test_no_array_fails():
    with pytest.raises(cdac.NetlistError):
        cdac.units(".subckt other a b\n.ends\n")


def test_missing_corner_section_fails(tmp_path):
    (tmp_path / "cornerCAP.lib").write_text(".LIB cap_typ\n.ENDL cap_typ\n")
    with pytest.raises(cdac.NetlistError):
        cdac.area_coefficient("cap_typ", tmp_path)
