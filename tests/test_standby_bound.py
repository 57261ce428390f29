import importlib.util
from pathlib import Path

import pytest

from sunline.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "standby_bound"

spec = importlib.util.spec_from_file_location("standby_bound", ROOT / "benches" / "standby_bound.py")
standby_bound = importlib.util.module_from_spec(spec)
spec.loader.exec_module(standby_bound)


def case():
    ports, parts = standby_bound.elements((CASES / "line.spice").read_text())
    log = (CASES / "standby.log").read_text()
    nets = sorted({net for *_, nets, _ in parts for net in nets} - {"vss"})
    return ports, parts, standby_bound.read_levels(log, nets)


def sets_of(found):
    return {path: sets for path, _, _, _, _, sets in found}


def test_elements_are_flattened_with_their_nets():
    ports, parts, _ = case()
    assert ports == ["vdd", "vss", "enb", "bias"]
    kinds = {path: (kind, nets) for path, kind, _, nets, _ in parts}
    assert kinds["xinv.XMP"] == ("p", ["gate", "enb", "vdd", "vdd"])
    assert kinds["XM4"] == ("n", ["load", "gate", "top", "vss"])
    assert kinds["Rfloat0"] == ("g", ["strip", "vss"])
    assert sorted(kinds) == ["Rfloat0", "XC1", "XM1", "XM2", "XM3", "XM4", "XR1", "xinv.XMN", "xinv.XMP"]


def test_each_element_takes_its_standby_state():
    _, parts, levels = case()
    sets = sets_of(standby_bound.states(parts, levels, 1.2))
    # the inverter's input is low: its NMOS is off under the whole supply, its PMOS on at vdd
    assert sets["xinv.XMN"] == [("vdd", ("0", 0.0), "0", "0")]
    assert sets["xinv.XMP"] == [("vdd", "0", "vdd", "vdd")]
    # the stack's middle is left to leakage, so each sink can take the whole supply
    assert ("vdd", ("0", 0.02), "0", "0") in sets["XM1"] and len(sets["XM1"]) == 4
    assert sets["XM2"] == [("0", ("0", 0.02), "0", "0"), ("vdd", ("0", 0.02), "0", "0")]
    # the diode keeps its gate 0.15 V below vdd; the cascode is on, its channel at the group's lowest level
    assert sets["XM3"][0][1] == ("vdd", pytest.approx(0.15))
    assert sets["XM4"] == [(("0", 1.0), "vdd", ("0", 1.0), "0")]
    assert sets["XR1"] == [("vdd", "vdd", "vdd")]
    assert sets["Rfloat0"] == [("vdd", "0")]


def test_a_gate_at_mid_rail_stops_the_bound():
    _, parts, levels = case()
    with pytest.raises(MeasureError, match="between the rails"):
        standby_bound.states(parts, levels | {"bias": 0.6}, 1.2)


def test_devices_on_across_the_supply_stop_the_bound():
    _, parts, levels = case()
    with pytest.raises(MeasureError, match="join vdd to vss"):
        standby_bound.states(parts, levels | {"bias": 1.2, "load": 0.0}, 1.2)


@pytest.mark.parametrize("line", ["XM9 a b vss sg13_lv_nmos w=1u l=1u", "D1 a vss dantenna", "XQ1 a b c npn13G2"])
def test_a_garbled_netlist_stops_the_bound(line):
    text = (CASES / "line.spice").read_text().replace("Cw0 top vss 1f", line)
    with pytest.raises(MeasureError):
        standby_bound.elements(text)


def test_the_worst_set_of_each_element_adds_up_by_block():
    parts = [("xarray.xpixel0.XM1", "n", "", ["a", "b", "c", "vss"], [], [1, 2]),
             ("XM2", "p", "", ["xtimer_s2", "vdd", "vdd", "vdd"], [], [1]),
             ("XM3", "n", "", ["nbias", "nbias", "vss", "vss"], [], [1])]
    log = "vsupply0_0#branch = -2e-9\nvsupply0_1#branch = -3e-9\nvsupply1_0#branch = -1e-9\nvsupply2_0#branch = 1e-15\n"
    currents = standby_bound.read_currents(log, parts)
    assert currents == [3e-9, 1e-9, 0.0]
    figures = standby_bound.totals(parts, currents)
    assert figures["pixel_na"] == pytest.approx(3) and figures["timer_na"] == pytest.approx(1)
    assert figures["bound_na"] == pytest.approx(4) and figures["other_na"] == 0
    with pytest.raises(MeasureError):
        standby_bound.read_currents(log.replace("vsupply1_0", "vsupply1_9"), parts)


def test_the_bench_probes_the_extracted_nets():
    bench = "Title\nXdut vdd_line 0 en line\n.control\nmeas tran x find v(xdut.xtimer.oa) at=1m\n.endc\n"
    body = standby_bound.standby_body(bench, "xdut", ["vdd", "vss", "enb"], ["vdd_line", "0", "en"],
                                      ["enb", "vdd", "xtimer_oa"], flat=True)
    assert not body.startswith("Title")
    assert "v(xdut.xtimer_oa) at=1m" in body
    assert 'echo "node vdd = $&node1"' in body and "let node1 = v(vdd_line)[final]" in body
    assert "let node2 = v(xdut.xtimer_oa)[final]" in body
    assert body.index("node2") < body.index(".endc")
