import numpy as np
import pytest

from post_scripts import run
from sunline.measure import MeasureError

CURRENTS = [1e-9 * 1.35 ** (pixel / 7) for pixel in range(8)]
CHARGE = 446e-15
RELEASE = 40e-6
STEP = 20e-9


def write_run(folder, charges, currents=CURRENTS, release=RELEASE, vdd=1.2, width=200e-9, deck_currents=None):
    time = np.arange(0, 600e-6, STEP)
    columns = [time, np.where(time < release, vdd, 0.0)]
    for charge, current in zip(charges, currents):
        first = release + charge / current
        columns += [time, np.where((time >= first) & (time < first + width), vdd, 0.0)]
    np.savetxt(folder / "req.txt", np.column_stack(columns), fmt="%.9e")
    lines = [f"Xpd{pixel} pd{pixel} 0 photodiode iph={current * 1e9:.6f}n"
             for pixel, current in enumerate(deck_currents or currents)]
    (folder / "run.sp").write_text("title\n" + "\n".join(lines) + "\n.end\n")


def run_post(monkeypatch, capsys, folder):
    return run("line_pixels_post", monkeypatch, capsys, folder)


def test_equal_charges_have_no_spread(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, [CHARGE] * 8)
    found = run_post(monkeypatch, capsys, tmp_path)
    assert found["spread_pct"] == pytest.approx(0, abs=0.01)
    assert found["charge5_fc"] == pytest.approx(446, rel=1e-4)
    assert found["gap_us"] == pytest.approx(446 / 1.2934 - 446 / 1.35, abs=0.05)


@pytest.mark.parametrize("pixel, factor", [(0, 1.005), (3, 0.995), (7, 1.005)])
def test_one_pixel_half_a_percent_off(tmp_path, monkeypatch, capsys, pixel, factor):
    charges = [CHARGE] * 8
    charges[pixel] *= factor
    write_run(tmp_path, charges)
    assert run_post(monkeypatch, capsys, tmp_path)["spread_pct"] == pytest.approx(0.5, abs=0.01)


def test_a_current_read_wrong_moves_the_figure(tmp_path, monkeypatch, capsys):
    deck_currents = list(CURRENTS)
    deck_currents[2] *= 1.01
    write_run(tmp_path, [CHARGE] * 8, deck_currents=deck_currents)
    assert run_post(monkeypatch, capsys, tmp_path)["spread_pct"] == pytest.approx(1.0, abs=0.02)


def test_close_first_spikes_are_refused(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, [CHARGE] * 8, currents=[1e-9 * (1 + 0.002 * pixel) for pixel in range(8)])
    with pytest.raises(MeasureError):
        run_post(monkeypatch, capsys, tmp_path)


def test_a_pixel_that_never_fires_is_refused(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, [CHARGE] * 7 + [1e-12])
    with pytest.raises(MeasureError):
        run_post(monkeypatch, capsys, tmp_path)


def test_a_deck_without_every_current_is_refused(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, [CHARGE] * 8)
    text = (tmp_path / "run.sp").read_text().replace("Xpd6", "* Xpd6")
    (tmp_path / "run.sp").write_text(text)
    with pytest.raises(MeasureError):
        run_post(monkeypatch, capsys, tmp_path)


def test_a_missing_record_is_refused(tmp_path, monkeypatch, capsys):
    with pytest.raises(MeasureError):
        run_post(monkeypatch, capsys, tmp_path)
