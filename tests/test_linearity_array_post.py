import numpy as np
import pytest

from post_scripts import run
from sunline.measure import MeasureError

CURRENTS = [50e-12 * 400 ** (pixel / 7) for pixel in range(8)]
GAIN = 2.2e12        # Hz per ampere
STEP = 50e-9


def write_requests(path, rates, stop=0.1, width=200e-9):
    # edges only, so that a 100 ms record of eight pixels stays small
    columns = []
    for rate in rates:
        times = [0.0]
        levels = [0.0]
        for spike in np.arange(1 / rate, stop - 1e-6, 1 / rate):
            times += [spike - STEP, spike, spike + width, spike + width + STEP]
            levels += [0.0, 1.2, 1.2, 0.0]
        times.append(stop)
        levels.append(0.0)
        columns.append((np.array(times), np.array(levels)))
    length = max(len(time) for time, _ in columns)
    table = []
    for time, level in columns:
        pad = length - len(time)
        table += [np.concatenate([time, np.full(pad, stop)]), np.concatenate([level, np.zeros(pad)])]
    np.savetxt(path, np.column_stack(table), fmt="%.12e")


def run_post(monkeypatch, capsys, folder):
    return run("linearity_array_post", monkeypatch, capsys, folder)


def test_a_straight_line_has_no_error(tmp_path, monkeypatch, capsys):
    write_requests(tmp_path / "req.txt", [GAIN * current + 3 for current in CURRENTS])
    found = run_post(monkeypatch, capsys, tmp_path)
    assert found["error_pct"] == pytest.approx(0, abs=0.02)
    assert found["rate0_hz"] == pytest.approx(GAIN * CURRENTS[0] + 3, rel=1e-3)


@pytest.mark.parametrize("pixel", [1, 6])
def test_one_rate_two_percent_low(tmp_path, monkeypatch, capsys, pixel):
    rates = [GAIN * current for current in CURRENTS]
    rates[pixel] *= 0.98
    write_requests(tmp_path / "req.txt", rates)
    found = run_post(monkeypatch, capsys, tmp_path)
    assert 1.5 < found["error_pct"] < 2.1


def test_a_missing_record_is_refused(tmp_path, monkeypatch, capsys):
    with pytest.raises(MeasureError):
        run_post(monkeypatch, capsys, tmp_path)
