import numpy as np
import pytest

from post_scripts import run
from sunline.measure import MeasureError

PERIOD = 435e-6
STEP = 20e-9


def write_requests(path, first_spikes, periods, stop=1e-3, width=150e-9, vdd=1.2):
    time = np.arange(0, stop, STEP)
    columns = []
    for first, period in zip(first_spikes, periods):
        phase = (time - first) % period
        columns += [time, np.where((time >= first) & (phase < width), vdd, 0.0)]
    np.savetxt(path, np.column_stack(columns), fmt="%.9e")


def run_post(monkeypatch, capsys, folder):
    return run("array_post", monkeypatch, capsys, folder)


def test_equal_pixels_have_no_spread(tmp_path, monkeypatch, capsys):
    write_requests(tmp_path / "req.txt", [180e-6 + 30e-6 * pixel for pixel in range(8)], [PERIOD] * 8)
    found = run_post(monkeypatch, capsys, tmp_path)
    assert found["spread_pct"] == pytest.approx(0, abs=0.01)
    assert found["rate3_hz"] == pytest.approx(1 / PERIOD, rel=1e-4)
    assert found["gap_us"] == pytest.approx(30, abs=0.1)


@pytest.mark.parametrize("slow", [0, 4, 7])
def test_one_pixel_half_a_percent_slow(tmp_path, monkeypatch, capsys, slow):
    periods = [PERIOD] * 8
    periods[slow] = PERIOD / 0.995
    write_requests(tmp_path / "req.txt", [180e-6 + 30e-6 * pixel for pixel in range(8)], periods)
    found = run_post(monkeypatch, capsys, tmp_path)
    assert found["spread_pct"] == pytest.approx(0.5, abs=0.01)
    assert found[f"rate{slow}_hz"] == pytest.approx(0.995 / PERIOD, rel=1e-4)


def test_close_firings_are_refused(tmp_path, monkeypatch, capsys):
    first_spikes = [180e-6 + 30e-6 * pixel for pixel in range(8)]
    first_spikes[5] = first_spikes[4] + 2e-6
    write_requests(tmp_path / "req.txt", first_spikes, [PERIOD] * 8)
    with pytest.raises(MeasureError):
        run_post(monkeypatch, capsys, tmp_path)


def test_a_pixel_that_fires_once_is_refused(tmp_path, monkeypatch, capsys):
    write_requests(tmp_path / "req.txt", [180e-6 + 30e-6 * pixel for pixel in range(8)], [PERIOD] * 7 + [2e-3])
    with pytest.raises(MeasureError):
        run_post(monkeypatch, capsys, tmp_path)


def test_a_missing_record_is_refused(tmp_path, monkeypatch, capsys):
    with pytest.raises(MeasureError):
        run_post(monkeypatch, capsys, tmp_path)
