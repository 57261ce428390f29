import subprocess
import sys
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "record_report.py"


def write_log(run, corner, text):
    folder = run / "spec" / "bench" / corner
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(text)


def report(run, output, *corners):
    return subprocess.run([sys.executable, str(SCRIPT), str(run), "bench", *corners, "--command", "make x",
                           "--title", "Record", "-o", str(output)], capture_output=True, text=True)


def test_figures_of_two_corners_side_by_side(tmp_path):
    write_log(tmp_path, "tt", "rate_hz = 114.2\nerror_pct = 1.2\n")
    write_log(tmp_path, "ss_cold", "rate_hz = 103.4\nerror_pct = 1.27\n")
    result = report(tmp_path, tmp_path / "out.md", "tt", "ss_cold")
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "out.md").read_text()
    assert "| rate_hz | 114.2 | 103.4 |" in text
    assert "| error_pct | 1.2 | 1.27 |" in text


def test_a_missing_corner_fails(tmp_path):
    write_log(tmp_path, "tt", "rate_hz = 114.2\n")
    assert report(tmp_path, tmp_path / "out.md", "tt", "ff_hot").returncode != 0


def test_a_figure_without_a_number_fails(tmp_path):
    write_log(tmp_path, "tt", "rate_hz = nan\n")
    assert report(tmp_path, tmp_path / "out.md", "tt").returncode != 0
