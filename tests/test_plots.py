# -----------------------------------------------------------------------------
# test_plots.py  Squares and access points of the datasheet plots
# -----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import plots  # noqa: E402

VDD = 1.5


def inverter(x, threshold):
    return VDD / (1 + np.exp((x - threshold) / 0.005))


def test_square_of_sharp_inverters():
    # sharp inverters switching at 0.5 and 1.0 V leave squares of about
    # 0.5 V in one lobe and 1.0 V in the other, less the tails of the curves
    sweep = np.linspace(0, VDD, 3001)
    squares = plots.largest_squares(sweep, inverter(sweep, 1.0), inverter(sweep, 0.5))
    sides = sorted(side for _, _, side in squares)
    assert sides == pytest.approx([0.5, 1.0], abs=0.05)


def test_square_corners_lie_on_the_curves():
    sweep = np.linspace(0, VDD, 3001)
    first, second = inverter(sweep, 0.8), inverter(sweep, 0.7)
    for x, y, side in plots.largest_squares(sweep, first, second):
        on_second = abs(np.interp(y, sweep, second) - x) < 0.01
        on_first = abs(np.interp(x + side, sweep, first) - (y + side)) < 0.01
        on_second_top = abs(np.interp(y + side, sweep, second) - (x + side)) < 0.01
        on_first_left = abs(np.interp(x, sweep, first) - y) < 0.01
        assert (on_second and on_first) or (on_second_top and on_first_left)


def rows(*entries):
    return [{"row": row, "where": where, "value": value} for row, where, value in entries]


def test_access_points_by_corner_and_temperature():
    table = rows(("read_access_fast", "tt mode=0.0 temp=85.0 vdd=1.71", "2.5"),
                 ("read_access_fast", "tt mode=0.0 temp=-40.0 vdd=1.71", "2.1"),
                 ("read_access_low", "tt mode=1.0 temp=-40.0 vdd=1.45", "5.0"))
    points = plots.access_points(table, "read_access_fast")
    assert points == {"tt": {85.0: 2.5, -40.0: 2.1}}


def test_access_point_without_temperature_fails():
    with pytest.raises(plots.PlotError):
        plots.access_points(rows(("read_access_fast", "tt mode=0.0", "2.5")), "read_access_fast")


def test_missing_row_fails():
    with pytest.raises(plots.PlotError):
        plots.access_points(rows(("read_access_low", "tt temp=27.0", "5")), "read_access_fast")


def test_missing_report_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.read_values(tmp_path)


def test_run_name_gives_commit_and_date():
    assert plots.run_name("947dec7", "2026-12-26") == "commit 947dec7, 2026-12-26"


@pytest.mark.parametrize("commit, date", [("", "2026-12-26"), ("947dec7", ""), ("HEAD", "2026-12-26"),
                                          ("947dec7", "26.12.2026"), ("/tmp/run", "2026-12-26")])
def test_run_name_without_a_commit_or_date_fails(commit, date):
    with pytest.raises(plots.PlotError):
        plots.run_name(commit, date)


def test_read_without_its_measured_access_fails(tmp_path):
    run = tmp_path / "spec" / "read_access" / "tt_mode_0"
    run.mkdir(parents=True)
    (run / "post.log").write_text("access: no vector dl0\n")
    with pytest.raises(plots.PlotError, match="0 values of access_ns"):
        plots.sample_figures(tmp_path, "read_access", "access_ns")
