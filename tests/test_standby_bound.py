import importlib.util
from pathlib import Path

import pytest

from sunline.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "standby_bound" / "block.spice"

spec = importlib.util.spec_from_file_location("standby_bound", ROOT / "benches" / "standby_bound.py")
standby_bound = importlib.util.module_from_spec(spec)
spec.loader.exec_module(standby_bound)


def test_transistors_are_the_mos_devices_only():
    found = standby_bound.transistors(CASE)
    assert [(name, model) for name, model, _ in found] == [
        ("M1", "sg13_lv_nmos"), ("M2", "sg13_lv_pmos"), ("MR", "sg13_hv_pmos")]


def test_multiplier_is_scaled_by_the_count():
    assert standby_bound.scaled("w=2u l=0.5u ng=2 m=3", 8) == "w=2u l=0.5u ng=2 m=24"
    with pytest.raises(MeasureError):
        standby_bound.scaled("w=2u l=0.5u", 8)


def test_each_device_is_off_with_the_supply_across_it():
    lines = standby_bound.body([("block", CASE, 8)]).splitlines()
    assert "Vblock rail_block 0 {vdd}" in lines
    assert "Xblock_M1 rail_block 0 0 0 sg13_lv_nmos w=1u l=4u ng=1 m=8" in lines
    assert "Xblock_M2 0 rail_block rail_block rail_block sg13_lv_pmos w=2u l=0.5u ng=2 m=24" in lines
    assert "Xblock_MR 0 rail_block rail_block rail_block sg13_hv_pmos w=4u l=1u ng=1 m=8" in lines
    assert not any(line.startswith(("Xblock_C1", "Xblock_R1")) for line in lines)
    assert 'echo "bound_na = $&bound_na"' in lines


def test_a_netlist_without_transistors_stops_the_bench(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("XC1 a b cap_cmim w=1e-6 l=1e-6 m=1\n")
    with pytest.raises(MeasureError):
        standby_bound.transistors(empty)
