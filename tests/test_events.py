import pytest

from sunline.events import count_errors, expected_winners, frames, read_events
from sunline.measure import MeasureError

SPOT = [2.688e-9, 6.864e-9, 14.05e-9, 19.62e-9, 18.05e-9, 10.99e-9, 4.762e-9, 1.909e-9]
DARK = [current / 400 for current in SPOT]
SCENES = [(0.0, SPOT), (172e-6, DARK)]


def log(order=(3, 4, 2, 5), timeout_ns=2_080_000, frame_timeout=0, extra=()):
    """A receiver log: a spot frame, a frame cut by hold, then a dark frame that times out."""
    lines = [f"{31_700 + 2_000 * index} grant {address}" for index, address in enumerate(order)]
    lines += [f"{41_700} frame {frame_timeout}", "50000 grant 3", "60000 grant 4", "170010 hold 1", "180010 hold 0"]
    lines += list(extra)
    if timeout_ns:
        lines.append(f"{180_010 + timeout_ns} frame 1")
    return sorted(lines, key=lambda line: int(line.split()[0]))


def run(tmp_path, lines):
    path = tmp_path / "events.txt"
    path.write_text("\n".join(lines) + "\n")
    return count_errors(frames(read_events(path)), SCENES, 2, 1)


def test_expected_order_and_count():
    assert expected_winners(SPOT, 4, (1.4e-3, 2.6e-3)) == [3, 4, 2, 5]
    assert expected_winners(DARK, 4, (1.4e-3, 2.6e-3)) == []


def test_expected_refuses_an_open_scene():
    with pytest.raises(MeasureError):
        expected_winners([0.3e-9] * 8, 4, (1.4e-3, 2.6e-3))


def test_right_run_has_no_errors(tmp_path):
    errors, notes = run(tmp_path, log())
    assert errors == 0, notes


def test_swapped_order_is_two_errors(tmp_path):
    assert run(tmp_path, log(order=(4, 3, 2, 5)))[0] == 2


def test_missing_winner_is_an_error(tmp_path):
    assert run(tmp_path, log(order=(3, 4, 2)))[0] == 1


def test_extra_winner_is_an_error(tmp_path):
    assert run(tmp_path, log(order=(3, 4, 2, 5, 1)))[0] == 1


def test_wrong_winner_in_a_frame_cut_by_hold_is_an_error(tmp_path):
    lines = [line.replace("60000 grant 4", "60000 grant 5") for line in log()]
    assert run(tmp_path, lines)[0] == 1


def test_spot_frame_flagged_as_time_out_is_an_error(tmp_path):
    assert run(tmp_path, log(frame_timeout=1))[0] == 2  # wrong flag, and a time-out far too early


def test_early_time_out_is_an_error(tmp_path):
    assert run(tmp_path, log(timeout_ns=1_000_000))[0] == 1


def test_late_time_out_is_an_error(tmp_path):
    assert run(tmp_path, log(timeout_ns=3_000_000))[0] == 1


def test_missing_time_out_is_an_error(tmp_path):
    assert run(tmp_path, log(timeout_ns=0))[0] == 1


def test_grant_in_the_dark_is_an_error(tmp_path):
    assert run(tmp_path, log(extra=["900000 grant 3"]))[0] == 1


def test_grant_during_hold_is_an_error(tmp_path):
    assert run(tmp_path, log(extra=["175000 grant 3"]))[0] >= 1


@pytest.mark.parametrize("line", ["12 grant", "12 grant 9", "12 frame 2", "x grant 1", "12 reset 1"])
def test_garbled_log_fails(tmp_path, line):
    path = tmp_path / "events.txt"
    path.write_text(f"10 grant 3\n{line}\n")
    with pytest.raises(MeasureError):
        read_events(path)


def test_log_running_backwards_fails(tmp_path):
    path = tmp_path / "events.txt"
    path.write_text("20 grant 3\n10 grant 4\n")
    with pytest.raises(MeasureError):
        read_events(path)


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_events(tmp_path / "none.txt")
