import pytest

from sunline import datasheet
from sunline.budget import BudgetError

MODEL_FIGURES = {
    "cpd_ff": 1100, "swing_mv": 400, "tos_ns": 250, "edge_ns": 0, "trip_mv": -2.5, "lag_ns": 500,
    "rail_mv": 1.2, "reset_mv": -3, "reset_kohm": 8, "switch_pa": 1, "gate_pa": 2, "gate_slope_mv": 100,
}


def model_run(tmp_path, figures=MODEL_FIGURES, corner="tt"):
    folder = tmp_path / "spec" / "model" / corner
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))
    (folder / "header.spice").write_text(".temp 27\n.param vdd=1.2\n")
    return tmp_path


def test_model_parameters_read_back_in_si_units(tmp_path):
    p = datasheet.model_parameters(model_run(tmp_path), "tt")
    assert p.capacitance == pytest.approx(1.1e-12)
    assert p.one_shot == pytest.approx(250e-9)
    assert p.trip_offset == pytest.approx(-2.5e-3)
    assert p.reset_resistance == pytest.approx(8e3)
    assert p.vdd == pytest.approx(1.2)


def test_missing_model_figure_fails(tmp_path):
    figures = dict(MODEL_FIGURES)
    del figures["lag_ns"]
    with pytest.raises(BudgetError):
        datasheet.model_parameters(model_run(tmp_path, figures), "tt")


def test_garbled_model_figure_fails(tmp_path):
    figures = dict(MODEL_FIGURES, cpd_ff="many")
    with pytest.raises(BudgetError):
        datasheet.model_parameters(model_run(tmp_path, figures), "tt")


def test_missing_bench_folder_fails(tmp_path):
    with pytest.raises(BudgetError):
        datasheet.bench_figures(tmp_path, "jitter", "tt")


def test_characteristic_takes_min_typ_and_max_over_corners():
    line = datasheet.characteristic("x", "y", {"tt": 2.0, "ss_cold": 3.0, "ff_hot": 1.0}, "ns", "", "z")
    assert line == "| x | y | 1 | 2 | 3 | ns |  | z |"


def test_table_numbers_carry_no_exponent():
    assert [datasheet.text(value) for value in (2045.4, 12.34, 1.266, 0.09021, 0.0)] == ["2045", "12.3", "1.27", "0.0902", "0"]
    assert datasheet.characteristic("x", "y", 5.0, "uW", "", "z") == "| x | y |  | 5 |  | uW |  | z |"


def test_standby_limits_come_from_the_configuration(tmp_path):
    config = tmp_path / "config.toml"
    rows = "".join(f'[[spec]]\nname = "standby_current_{corner}"\nmax = {limit}\n\n'
                   for corner, limit in (("ff_hot", 1200), ("tt", 70), ("ss_cold", 6.3)))
    config.write_text(rows)
    assert datasheet.standby_limits(config) == "at most 70, 6.3 and 1200 at tt, ss_cold and ff_hot (project)"


def test_standby_limits_without_a_corner_row_fail(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[[spec]]\nname = "standby_current_tt"\nmax = 70\n')
    with pytest.raises(BudgetError):
        datasheet.standby_limits(config)


def test_a_row_without_tt_has_no_typical_figure():
    line = datasheet.characteristic("x", "y", {"ss_cold low": 1.1, "ss_cold high": 1.2, "ff_hot low": 0.75,
                                                "ff_hot high": 0.8}, "ms", "", "z")
    assert line == "| x | y | 0.75 |  | 1.2 | ms |  | z |"


def values_file(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
    return path


def test_statistic_bounds_keep_both_figures_at_each_corner(tmp_path):
    path = values_file(tmp_path, ['timeout,tt,0.96,ms,x', 'first_period,"ss_cold, 3sigma of 16 samples",1.12,ms,x',
                                  'first_period,"ss_cold, 3sigma of 16 samples",1.22,ms,x',
                                  'first_period,"ff_hot, 3sigma of 16 samples",0.76,ms,x',
                                  'first_period,"ff_hot, 3sigma of 16 samples",0.80,ms,x'])
    assert datasheet.statistic_bounds(path, "first_period") == {
        "ss_cold low": 1.12, "ss_cold high": 1.22, "ff_hot low": 0.76, "ff_hot high": 0.80}


def test_statistic_bounds_with_one_figure_at_a_corner_fail(tmp_path):
    path = values_file(tmp_path, ['first_period,"ss_cold, 3sigma of 16 samples",1.12,ms,x',
                                  'first_period,"ss_cold, 3sigma of 16 samples",1.22,ms,x',
                                  'first_period,"ff_hot, 3sigma of 16 samples",0.76,ms,x'])
    with pytest.raises(BudgetError):
        datasheet.statistic_bounds(path, "first_period")
    with pytest.raises(BudgetError):
        datasheet.statistic_bounds(path, "no_such_row")
