# -----------------------------------------------------------------------------
# test_snm_table.py  SNM budget against Monte Carlo table
# -----------------------------------------------------------------------------

import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "snm_report"

loader = importlib.util.spec_from_file_location("snm_table", ROOT / "scripts" / "snm_table.py")
snm_table = importlib.util.module_from_spec(loader)
loader.loader.exec_module(snm_table)


@pytest.fixture
def case(tmp_path):
    shutil.copytree(CASE, tmp_path / "run")
    return tmp_path / "run"


def lines_of(folder, corners=()):
    return {line["corner"]: line for line in snm_table.table_lines(snm_table.read_report(folder / "report.json"), corners)}


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

def test_sigmas_of_hand_written_run():
    lines = lines_of(CASE)
    assert list(lines) == ["tt", "ss_cold"]

    # tt: upper lobe spreads 20 mV, lower 5; ss_cold the reverse, 2 and 20
    assert lines["tt"]["lobe_sigma"] == pytest.approx((18.0, 20.0))
    assert lines["ss_cold"]["lobe_sigma"] == pytest.approx((16.0, 20.0))
    assert lines["tt"]["snm_sigma"] == pytest.approx((12.0, 11.547005), abs=1e-6)
    assert lines["ss_cold"]["snm_sigma"] == pytest.approx((11.0, 20.0))


def test_tails_of_hand_written_run():
    lines = lines_of(CASE)
    assert lines["tt"]["lobe_tail"] == pytest.approx((278.0, 270.0))
    assert lines["ss_cold"]["lobe_tail"] == pytest.approx((286.0, 260.0))
    assert lines["tt"]["snm_tail"] == pytest.approx((288.0, 343.333333 - 4 * 11.547005), abs=1e-5)
    assert lines["ss_cold"]["snm_tail"] == pytest.approx((286.0, 260.0))
    assert lines["tt"]["either_lobe"] == 270.5


def test_printed_table(capsys):
    assert snm_table.main([str(CASE / "report.json"), "--corners", "tt,ss_cold"]) == 0
    text = capsys.readouterr().out
    assert text.count(".. list-table::") == 2
    assert "     - 0.90\n" in text and "     - 1.04\n" in text and "     - 0.55\n" in text
    assert "     - 297.1\n" in text


# -----------------------------------------------------------------------------
# Inputs that must fail
# -----------------------------------------------------------------------------

def fails(folder, words, corners=""):
    with pytest.raises(snm_table.TableError, match=words):
        lines_of(folder, [name for name in corners.split(",") if name])


def test_missing_corner_fails(case):
    fails(case, "fs_cold", "tt,fs_cold")


def test_corner_without_budget_fails(case):
    values = case / "spec" / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(keepends=True)
                              if not line.startswith("read_snm_budget_sigma,ss_cold")))
    fails(case, "read_snm_budget_sigma is at tt")


def test_missing_budget_log_fails(case):
    shutil.rmtree(case / "spec" / "snm_budget" / "ss_cold_vdd_1.45")
    fails(case, "no run log")


def test_missing_lobe_figure_fails(case):
    log = case / "spec" / "read_snm" / "tt_vdd_1.45_sample_2" / "post.log"
    log.write_text(log.read_text().replace("snm_lower_mv = 355\n", ""))
    fails(case, "no snm_lower_mv")


def test_missing_budget_figure_fails(case):
    log = case / "spec" / "snm_budget" / "tt_vdd_1.45" / "command.log"
    log.write_text(log.read_text().replace("either_lobe_4sigma_mv", "either_lobe"))
    fails(case, "no either_lobe_4sigma_mv")


def test_garbled_figure_fails(case):
    log = case / "spec" / "read_snm" / "ss_cold_vdd_1.45_sample_1" / "post.log"
    log.write_text(log.read_text().replace("snm_upper_mv = 360", "snm_upper_mv = 3x0"))
    fails(case, "not a number")


def test_missing_sample_fails(case):
    shutil.rmtree(case / "spec" / "read_snm" / "tt_vdd_1.45_sample_3")
    fails(case, "2 samples at tt")


def test_logs_of_another_run_fail(case):
    log = case / "spec" / "read_snm" / "tt_vdd_1.45_sample_1" / "post.log"
    log.write_text(log.read_text().replace("snm_mv = 330", "snm_mv = 331"))
    fails(case, "read_snm_mean at tt")


def test_spec_not_run_fails(case):
    report = case / "report.json"
    report.write_text(report.read_text().replace('"not_run": ["lock"', '"not_run": ["spec", "lock"'))
    with pytest.raises(snm_table.TableError, match="spec check was not run"):
        snm_table.read_report(report)


def test_missing_report_fails(tmp_path, capsys):
    assert snm_table.main([str(tmp_path / "report.json")]) != 0
    assert "list-table" not in capsys.readouterr().out
