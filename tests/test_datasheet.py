import pytest

from swathread import MeasureError
from swathread.datasheet import bench_corners, one, printed, spec_table, typical_of

VALUES = """row,where,value,unit,netlist
walk,tt,1.5,ns,schematic
walk,ss_hot,2.1,ns,schematic
pm,tt csrc=0.0,80.0,deg,schematic
pm,tt csrc=6.5e-12,60.0,deg,schematic
pm,ss_cold csrc=0.0,55.0,deg,schematic
recovery,tt,1.0,,schematic
yield,ss_hot sample 1,1.0,,schematic
"""


@pytest.fixture
def values(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    return path


def test_typical_is_the_worst_at_tt_by_the_limit(values):
    assert typical_of(values, {"name": "walk", "max": 4}) == 1.5
    assert typical_of(values, {"name": "pm", "min": 45}) == 60.0
    assert typical_of(values, {"name": "pm", "max": 100}) == 80.0


@pytest.mark.parametrize("order", [("1.0", "0.0"), ("0.0", "1.0")])
def test_typical_of_a_row_with_both_bounds_shows_a_miss(tmp_path, order):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    f"hits,tt a=1,{order[0]},,schematic\nhits,tt a=2,{order[1]},,schematic\n")
    assert typical_of(path, {"name": "hits", "min": 1, "max": 1}) == 0.0


def test_row_not_run_at_tt_has_no_typical(values):
    assert typical_of(values, {"name": "yield", "min": 1, "max": 1}) is None


def test_missing_values_fail(tmp_path):
    with pytest.raises(MeasureError):
        typical_of(tmp_path / "values.csv", {"name": "walk", "max": 4})


def test_printed_figures_come_from_every_log(tmp_path):
    (tmp_path / "run.log").write_text("p_mw = 0.5\nnoise: not a figure = x\n")
    (tmp_path / "post.log").write_text("width_240_ns = 16.8\nwidth_240_ns = 16.8\n")
    found = printed(tmp_path)
    assert found["p_mw"] == [0.5]
    assert found["width_240_ns"] == [16.8, 16.8]


def test_figure_printed_twice_with_other_values_fails(tmp_path):
    run = tmp_path / "channel" / "tt"
    run.mkdir(parents=True)
    (run / "post.log").write_text("gain_mv_fc = 1.0\ngain_mv_fc = 2.0\n")
    with pytest.raises(MeasureError):
        one(tmp_path, "channel", "tt", "gain_mv_fc")


def test_missing_run_or_figure_fails(tmp_path):
    with pytest.raises(MeasureError):
        one(tmp_path, "channel", "tt", "gain_mv_fc")
    run = tmp_path / "channel" / "tt"
    run.mkdir(parents=True)
    with pytest.raises(MeasureError):
        one(tmp_path, "channel", "tt", "gain_mv_fc")
    (run / "post.log").write_text("width_240_ns = 16.8\n")
    with pytest.raises(MeasureError):
        one(tmp_path, "channel", "tt", "gain_mv_fc")


def test_garbled_results_table_fails(tmp_path, values):
    config = tmp_path / "config.toml"
    config.write_text('[[spec]]\nname = "walk"\nfigure = "walk.walk_ns"\nmax = 4\nabout = "Walk"\n')
    (tmp_path / "table.md").write_text("| Row | Limit |\n|---|---|\n| Walk | at most 4 |\n")
    with pytest.raises(MeasureError):
        spec_table(tmp_path, config)


def test_results_table_gets_a_typical_column(tmp_path, values):
    config = tmp_path / "config.toml"
    config.write_text('[[spec]]\nname = "walk"\nfigure = "walk.walk_ns"\nmax = 4\nabout = "Walk"\n')
    (tmp_path / "table.md").write_text(
        "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
        "| Walk | at most 4 | 2.1 | ns | ss_hot | 1.5 | 2.1 | met |\n")
    assert spec_table(tmp_path, config) == [["Walk", "at most 4", "1.5", "2.1", "ss_hot", "ns", "met"]]


def test_bench_runs_at_the_corners_of_its_rows():
    entries = [{"figure": "power.p_mw", "corners": ["tt"]}, {"figure": "channel.wrong", "corners": ["tt"]},
               {"figure": "channel.wrong"}]
    assert bench_corners(entries, "power") == {"tt"}
    assert bench_corners(entries, "channel") == {"tt", "ss_hot", "ss_cold", "ff_cold", "ss_rclow_cold"}
    with pytest.raises(MeasureError):
        bench_corners(entries, "model")
