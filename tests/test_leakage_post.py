import numpy as np
import pytest

from post_scripts import run
from sunline.measure import MeasureError

VDD = 1.2
CAPACITANCE = 1.1e-12
RELEASE = 40e-6
END = 1.45e-3
RESET_LEVEL = 5e-3
# (first current, next current, tscene) of each pixel; pixel 0 is dark first, at the reset level
PLAN = [(0, 100e-12, 800e-6), (100e-12, 0, 95e-6), (100e-12, 0, 150e-6), (200e-12, 0, 150e-6),
        (400e-12, 0, 150e-6), (800e-12, 0, 150e-6), (1.6e-9, 0, 150e-6), (3e-9, 0, 150e-6)]


def spice(value):
    return f"{value * 1e12:g}p"


def write_run(folder, leaks, plan=PLAN):
    time = np.linspace(0, END, 14501)
    columns = []
    for (first, then, change), leak in zip(plan, leaks):
        current = np.where(time < change, first, then) + leak
        current = np.where(time < RELEASE, 0.0, current)
        step = np.diff(time, prepend=0.0)
        value = VDD + RESET_LEVEL - np.cumsum(current * step) / CAPACITANCE
        columns += [time, value]
    np.savetxt(folder / "pd.txt", np.column_stack(columns), fmt="%.12e")
    lines = [f"Xpd{pixel} pd{pixel} 0 photodiode iph={spice(first)} idark=0 iph_next={spice(then)} tscene={change * 1e6:g}u"
             for pixel, (first, then, change) in enumerate(plan)]
    (folder / "run.sp").write_text("title\n" + "\n".join(lines) + "\n.tran 1u 1.45m\n.end\n")


def run_post(monkeypatch, capsys, folder):
    return run("leakage_post", monkeypatch, capsys, folder, vdd=VDD)


def test_known_leakage_at_every_level(tmp_path, monkeypatch, capsys):
    leaks = [6e-12, 4e-12, 3e-12, 2e-12, 1e-12, -1e-12, -2e-12, -3e-12]
    write_run(tmp_path, leaks)
    found = run_post(monkeypatch, capsys, tmp_path)
    for pixel, leak in enumerate(leaks):
        assert found[f"pixel{pixel}_pa"] == pytest.approx(leak * 1e12, abs=0.02)
    assert found["dark_pa"] == pytest.approx(6, abs=0.02)
    assert found["level0_mv"] == pytest.approx(5, abs=0.5)
    assert found["level7_mv"] == pytest.approx(5 - 3e-9 * 110e-6 / CAPACITANCE * 1e3, abs=1)


def test_the_reset_level_pixel_reads_its_dark_slope_first(tmp_path, monkeypatch, capsys):
    leaks = [8e-12] + [0.5e-12] * 7
    write_run(tmp_path, leaks)
    found = run_post(monkeypatch, capsys, tmp_path)
    assert found["pixel0_pa"] == pytest.approx(8, abs=0.02)
    assert found["dark_pa"] == pytest.approx(8, abs=0.02)


@pytest.mark.parametrize("worst", [0, 7])
def test_worst_is_the_largest_magnitude_either_sign(tmp_path, monkeypatch, capsys, worst):
    leaks = [1e-12] * 8
    leaks[worst] = -5e-12
    leaks[7 - worst] = 3e-12
    write_run(tmp_path, leaks)
    assert run_post(monkeypatch, capsys, tmp_path)["dark_pa"] == pytest.approx(5, abs=0.02)


def test_pixel_with_no_dark_interval_fails(tmp_path, monkeypatch, capsys):
    plan = list(PLAN)
    plan[3] = (200e-12, 100e-12, 150e-6)
    write_run(tmp_path, [1e-12] * 8, plan)
    with pytest.raises(MeasureError):
        run_post(monkeypatch, capsys, tmp_path)


def test_missing_waveform_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, [1e-12] * 8)
    (tmp_path / "pd.txt").unlink()
    with pytest.raises(MeasureError):
        run_post(monkeypatch, capsys, tmp_path)


def test_deck_with_seven_pixels_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, [1e-12] * 8)
    deck = (tmp_path / "run.sp").read_text().replace("Xpd7 ", "* Xpd7 ")
    (tmp_path / "run.sp").write_text(deck)
    with pytest.raises(MeasureError):
        run_post(monkeypatch, capsys, tmp_path)
