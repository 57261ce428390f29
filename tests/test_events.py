import pytest

from sunline.events import count_errors, expected_winners, frames, read_vcd
from sunline.measure import MeasureError

NAMES = ["d_clk", "d_ev_valid", "d_ev_addr2", "d_ev_addr1", "d_ev_addr0", "d_ev_frame", "d_ev_timeout", "d_hold"]
SPOT = [2.688e-9, 6.864e-9, 14.05e-9, 19.62e-9, 18.05e-9, 10.99e-9, 4.762e-9, 1.909e-9]
DARK = [current / 400 for current in SPOT]
PERIOD_PS = 50_000


def write_vcd(path, cycles):
    """cycles: one dict a clock period of the outputs that the readout sets after that edge."""
    codes = {name: chr(33 + index) for index, name in enumerate(NAMES)}
    lines = ["$timescale 1 ps $end"] + [f"$var wire 1 {codes[name]} {name} $end" for name in NAMES]
    lines += ["$enddefinitions $end", "$dumpvars"] + [f"0{code}" for code in codes.values()] + ["$end"]
    edge = 10_000 - PERIOD_PS
    for cycle in cycles:
        edge += PERIOD_PS * cycle.get("skip", 1)
        lines += [f"#{edge}", f"1{codes['d_clk']}", f"#{edge + 1000}"]
        for name in NAMES[1:]:
            lines.append(f"{cycle.get(name, 0)}{codes[name]}")
        lines += [f"#{edge + PERIOD_PS // 2}", f"0{codes['d_clk']}"]
    path.write_text("\n".join(lines) + "\n")


def grant(address):
    return {"d_ev_valid": 1, "d_ev_addr2": address >> 2 & 1, "d_ev_addr1": address >> 1 & 1, "d_ev_addr0": address & 1}


def run(tmp_path, cycles, hold_release=2e-6):
    write_vcd(tmp_path / "events.vcd", cycles)
    found = frames(read_vcd(tmp_path / "events.vcd"))
    return count_errors(found, [(0.0, SPOT), (1.5e-6, DARK)], 2, 1, hold_release)


def scenario(order, timeout_cycles=44_000, frame_timeout=0):
    idle = [{}] * 5
    cycles = idle + sum(([grant(address)] + [{}] * 3 for address in order), []) + [{"d_ev_frame": 1, "d_ev_timeout": frame_timeout}]
    cycles += [{}] * (40 - len(cycles)) + [{"d_hold": 1}] * 4
    return cycles + [{}] * 3 + [{"skip": timeout_cycles}, {"d_ev_frame": 1, "d_ev_timeout": 1}] + [{}] * 3


def test_expected_order_and_count():
    assert expected_winners(SPOT, 4, (1.4e-3, 2.6e-3)) == [3, 4, 2, 5]
    assert expected_winners(DARK, 4, (1.4e-3, 2.6e-3)) == []


def test_expected_refuses_an_open_scene():
    with pytest.raises(MeasureError):
        expected_winners([0.3e-9] * 8, 4, (1.4e-3, 2.6e-3))


def test_right_run_has_no_errors(tmp_path):
    errors, notes = run(tmp_path, scenario([3, 4, 2, 5]))
    assert errors == 0, notes


def test_swapped_order_is_two_errors(tmp_path):
    assert run(tmp_path, scenario([4, 3, 2, 5]))[0] == 2


def test_missing_winner_is_an_error(tmp_path):
    assert run(tmp_path, scenario([3, 4, 2]))[0] == 1


def test_extra_winner_is_an_error(tmp_path):
    assert run(tmp_path, scenario([3, 4, 2, 5, 1]))[0] == 1


def test_spot_frame_flagged_as_time_out_is_an_error(tmp_path):
    assert run(tmp_path, scenario([3, 4, 2, 5], frame_timeout=1))[0] >= 1


def test_early_time_out_is_an_error(tmp_path):
    assert run(tmp_path, scenario([3, 4, 2, 5], timeout_cycles=20_000))[0] == 1


def test_late_time_out_is_an_error(tmp_path):
    assert run(tmp_path, scenario([3, 4, 2, 5], timeout_cycles=60_000))[0] == 1


def test_missing_time_out_is_an_error(tmp_path):
    cycles = scenario([3, 4, 2, 5])[:-4]
    assert run(tmp_path, cycles)[0] == 1


def test_grant_in_the_dark_is_an_error(tmp_path):
    cycles = scenario([3, 4, 2, 5])
    cycles[-7] = grant(3)
    assert run(tmp_path, cycles)[0] == 1


def test_unknown_address_fails(tmp_path):
    cycles = scenario([3, 4, 2, 5])
    cycles[5] = grant(3) | {"d_ev_addr1": "x"}
    write_vcd(tmp_path / "events.vcd", cycles)
    with pytest.raises(MeasureError):
        frames(read_vcd(tmp_path / "events.vcd"))


def test_garbled_vcd_fails(tmp_path):
    path = tmp_path / "events.vcd"
    path.write_text("$timescale 1 ps $end\n$var wire 1 ! d_clk $end\n$enddefinitions $end\n#10\n1!\nbogus\n")
    with pytest.raises(MeasureError):
        read_vcd(path)


def test_missing_vcd_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_vcd(tmp_path / "none.vcd")
