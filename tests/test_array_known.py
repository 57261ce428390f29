import importlib.util
from pathlib import Path

import pytest

from sunline.measure import MeasureError

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "array_known.py"


def load_script():
    spec = importlib.util.spec_from_file_location("array_known", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def logs(tmp_path, plain, known):
    paths = tmp_path / "plain.log", tmp_path / "known.log"
    for path, text in zip(paths, (plain, known)):
        path.write_text(text)
    return paths


@pytest.mark.parametrize("known, status", [(0.4978, 0), (0.25, 1), (1.0, 1), (0.0, 1)])
def test_shift_of_the_added_capacitance(tmp_path, known, status):
    paths = logs(tmp_path, "spread_pct = 0.0002\n", f"spread_pct = {known}\n")
    assert load_script().main(*paths) == status


def test_shift_is_taken_in_order(tmp_path):
    paths = logs(tmp_path, "spread_pct = 0.4978\n", "spread_pct = 0.0002\n")
    assert load_script().main(*paths) == 1


def test_a_log_without_the_figure_fails(tmp_path):
    paths = logs(tmp_path, "spread_pct = 0.0002\n", "gap_us = 30\n")
    with pytest.raises(MeasureError):
        load_script().main(*paths)
