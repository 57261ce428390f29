from pathlib import Path

import numpy as np
import pytest

from post_scripts import run

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "linearity_post.py"
GAIN = 2.2e12        # Hz per ampere


def write_request(path, spikes, stop, width=200e-9, step=50e-9):
    time, level = [0.0], [0.0]
    for spike in spikes:
        time += [spike - step, spike, spike + width, spike + width + step]
        level += [0.0, 1.2, 1.2, 0.0]
    time.append(stop)
    level.append(0.0)
    np.savetxt(path, np.column_stack([time, level]), fmt="%.12e")


def run_post(monkeypatch, capsys, folder, periods, stretch=1.0):
    currents = load_post_currents()
    for pixel, current in enumerate(currents):
        period = 1 / (GAIN * current)
        spikes = [0.3 * period]
        for index in range(periods):
            spikes.append(spikes[-1] + period * (stretch if index == 0 else 1.0))
        write_request(folder / f"req{pixel}.txt", spikes, spikes[-1] + period / 2)
    return run("linearity_post", monkeypatch, capsys, folder)


def load_post_currents():
    import re
    from sunline.measure import spice_number
    deck = SCRIPT.with_name("linearity.sp").read_text()
    return [spice_number(value) for value in re.findall(r"(?m)^alterparam iph_test = (\S+)", deck)]


def test_three_equal_periods_agree_with_the_first(tmp_path, monkeypatch, capsys):
    found = run_post(monkeypatch, capsys, tmp_path, 3)
    assert found["error_pct"] == pytest.approx(0, abs=0.01)
    assert found["first_period0_pct"] == pytest.approx(0, abs=0.01)
    assert found["error_first_period_pct"] == pytest.approx(0, abs=0.01)


def test_a_long_first_period_shows(tmp_path, monkeypatch, capsys):
    found = run_post(monkeypatch, capsys, tmp_path, 3, stretch=1.03)
    assert found["first_period5_pct"] == pytest.approx(100 * (3.03 / (3 * 1.03) - 1), abs=0.01)
    # the rate over all three periods moves by a third as much
    assert found["rate5_hz"] == pytest.approx(3 / (3 + 0.03) * GAIN * load_post_currents()[5], rel=1e-3)


def test_one_period_prints_no_comparison(tmp_path, monkeypatch, capsys):
    found = run_post(monkeypatch, capsys, tmp_path, 1)
    assert "first_period0_pct" not in found
    assert found["error_pct"] == pytest.approx(0, abs=0.01)
