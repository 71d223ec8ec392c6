# Prediction miss list tests

import shutil

import pytest

from kumcml import cells
from kumcml.checks import predictions

from conftest import CASES

CASE = CASES / "predictions"


@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    # fixed sized cells, so that a change to the sizing does not move the figures the check is tried on
    folders = []
    for name in ("cmp_thr", "cmp_zero"):
        folder = tmp_path_factory.mktemp(name)
        shutil.copy(CASE / f"{name}.cell.json", folder / "cell.json")
        assert cells.read(folder).name == name
        folders.append(folder)
    return folders


def test_lists_each_miss(sized, capsys):
    assert predictions.main(CASE / "report.json", sized, CASE / "preamp") == 0
    text = capsys.readouterr().out
    print(text)
    assert "threshold thr_hi_mv" in text and "offset sigma offset_sigma_lo" in text
    assert "miss: offset sigma offset_sigma_lo at slow" in text
    assert "miss: threshold thr_hi_mv at typ" not in text
    assert "miss: trim range_dc_mid_up_mv at fast" in text
    assert "miss: trim step_dc_hi_mv at fast" not in text
    assert "trim supply_mid_ma" in text and "trim supply_lo_ma" not in text
    assert "miss: clock to output delay_mid_ps at cold_low" in text
    assert "miss: clock to output delay_hi_ps" not in text


def test_missing_delay_fails(sized, tmp_path, capsys):
    run = _copy(tmp_path)
    log = run / "spec/comparator/slow/post.log"
    log.write_text(log.read_text().replace("delay_mid_ps", "delay_ps"))
    assert predictions.main(run / "report.json", sized, run / "preamp") == 2
    assert "printed no delay_mid_ps" in capsys.readouterr().err


def test_cell_without_the_unloaded_delay_fails(sized, tmp_path, capsys):
    import json
    folder = tmp_path / "old"
    folder.mkdir()
    data = json.loads((CASE / "cmp_zero.cell.json").read_text())
    del data["predictions"]["fast"]["clock_to_output_unloaded_ps"]
    (folder / "cell.json").write_text(json.dumps(data))
    assert predictions.main(CASE / "report.json", [sized[0], folder], CASE / "preamp") == 2
    assert "size it again" in capsys.readouterr().err


def test_missing_trim_figure_fails(sized, tmp_path, capsys):
    run = _copy(tmp_path)
    log = run / "spec/trim/cold_low/post.log"
    log.write_text(log.read_text().replace("range_dc_mid_down_mv", "range_mid"))
    assert predictions.main(run / "report.json", sized, run / "preamp") == 2
    assert "range_dc_mid_down_mv" in capsys.readouterr().err


@pytest.mark.parametrize("predicted, measured, miss", [(1.21, 1.0, True), (1.19, 1.0, False), (0.79, 1.0, True),
                                                       (0.81, 1.0, False), (-1.21, -1.0, True), (-1.19, -1.0, False)])
def test_just_past_twenty_percent(predicted, measured, miss):
    assert predictions.compare([("x", "typ", predicted, measured)])[0][5] is miss


def test_non_finite_value_fails():
    with pytest.raises(predictions.PredictionError):
        predictions.compare([("x", "typ", 1.0, float("nan"))])


def _copy(tmp_path):
    shutil.copytree(CASE, tmp_path / "run")
    return tmp_path / "run"


def test_missing_log_fails(sized, tmp_path, capsys):
    run = _copy(tmp_path)
    (run / "spec/comparator/slow/post.log").unlink()
    assert predictions.main(run / "report.json", sized, run / "preamp") == 2
    assert "no bench log" in capsys.readouterr().err


def test_missing_figure_fails(sized, tmp_path, capsys):
    run = _copy(tmp_path)
    log = run / "spec/comparator/fast/post.log"
    log.write_text(log.read_text().replace("thr_lo_mv", "thr_low"))
    assert predictions.main(run / "report.json", sized, run / "preamp") == 2
    assert "thr_lo_mv" in capsys.readouterr().err


def test_garbled_table_fails(sized, tmp_path, capsys):
    run = _copy(tmp_path)
    (run / "spec/values.csv").write_text("garbage;here\n1;2\n")
    assert predictions.main(run / "report.json", sized, run / "preamp") == 2
    assert "columns" in capsys.readouterr().err


def test_garbled_value_fails(sized, tmp_path, capsys):
    run = _copy(tmp_path)
    table = run / "spec/values.csv"
    table.write_text(table.read_text().replace("2.6,mV", "two,mV"))
    assert predictions.main(run / "report.json", sized, run / "preamp") == 2


def test_missing_sigma_row_fails(sized, tmp_path):
    run = _copy(tmp_path)
    table = run / "spec/values.csv"
    table.write_text("\n".join(line for line in table.read_text().splitlines() if "offset_sigma_mid" not in line) + "\n")
    assert predictions.main(run / "report.json", sized, run / "preamp") == 2


def test_missing_report_fails(sized, tmp_path):
    assert predictions.main(tmp_path / "report.json", sized, CASE / "preamp") == 2


def test_preamplifier_rows_are_listed(sized, capsys):
    print("preamplifier gain and tau_P beside the step bench")
    assert predictions.main(CASE / "report.json", sized, CASE / "preamp") == 0
    text = capsys.readouterr().out
    assert "preamp pre_gain_hi" in text and "preamp pre_tau_mid_ps" in text
    assert "miss: preamp pre_tau_hi_ps at slow" in text
    assert "miss: preamp pre_gain_hi" not in text


@pytest.mark.parametrize("predicted, measured, outside", [(1.51, 1.0, True), (1.49, 1.0, False), (1.0, 1.51, True),
                                                          (1.0, 1.49, False), (2.0, 1.0, True), (1.0, 2.0, True)])
def test_preamplifier_factor_just_past_its_limit(predicted, measured, outside):
    print(f"preamplifier prediction {predicted} against {measured}")
    rows = [(f"preamp pre_{kind}_hi", corner, predicted, measured) for kind in ("gain", "tau") for corner in ("slow", "cold_low")]
    assert bool(predictions.preamp_outliers(rows)) is outside


def test_preamplifier_factor_ignores_other_corners():
    print("a preamplifier row far off at typ only")
    rows = [(f"preamp pre_{kind}_hi", corner, 1.0, 1.0) for kind in ("gain", "tau") for corner in ("slow", "cold_low")]
    rows.append(("preamp pre_gain_hi", "typ", 3.0, 1.0))
    assert predictions.preamp_outliers(rows) == []


def test_preamplifier_rows_missing_at_a_corner_fail():
    print("no preamplifier row at cold_low")
    rows = [(f"preamp pre_{kind}_hi", "slow", 1.0, 1.0) for kind in ("gain", "tau")]
    with pytest.raises(predictions.PredictionError, match="cold_low"):
        predictions.preamp_outliers(rows)


def test_preamplifier_far_off_fails_the_check(sized, tmp_path, capsys):
    print("a step bench whose tau at cold_low is twice the prediction")
    run = _copy(tmp_path)
    log = run / "preamp/cold_low/run.log"
    log.write_text(log.read_text().replace("pre_tau_hi_ps = 16.0", "pre_tau_hi_ps = 30.6"))
    assert predictions.main(run / "report.json", sized, run / "preamp") == 1
    assert "pre_tau_hi_ps at cold_low" in capsys.readouterr().err


def test_missing_preamplifier_log_fails(sized, tmp_path, capsys):
    print("no step bench log at slow")
    run = _copy(tmp_path)
    (run / "preamp/slow/run.log").unlink()
    assert predictions.main(run / "report.json", sized, run / "preamp") == 2
    assert "no bench log" in capsys.readouterr().err


def test_garbled_preamplifier_figure_fails(sized, tmp_path, capsys):
    print("a garbled gain in the step bench log")
    run = _copy(tmp_path)
    log = run / "preamp/typ/run.log"
    log.write_text(log.read_text().replace("pre_gain_mid = 3.7", "pre_gain_mid = 3,7"))
    assert predictions.main(run / "report.json", sized, run / "preamp") == 2
    assert "pre_gain_mid" in capsys.readouterr().err


@pytest.fixture(scope="module")
def slice_cells(sized, tmp_path_factory):
    folders = list(sized)
    for name in ("summer", "tap_unit"):
        folder = tmp_path_factory.mktemp(name)
        shutil.copy(CASE / f"{name}.cell.json", folder / "cell.json")
        folders.append(folder)
    return folders


def test_summing_node_and_tap_rows_are_listed(slice_cells, capsys):
    assert predictions.main(CASE / "report.json", slice_cells, CASE / "preamp") == 0
    text = capsys.readouterr().out
    print(text)
    # 7.568 GHz predicted against 5.9 measured at typ is 28 % off; 6.009 against 5.6 at cold_low is 7 %
    assert "miss: summing node f3db_ghz at typ" in text
    assert "summing node f3db_ghz" in text and "miss: summing node f3db_ghz at cold_low" not in text
    assert "tap rs_ohm" in text and "tap lsb_mv" in text and "miss: tap" not in text


def test_missing_bandwidth_fails(slice_cells, tmp_path, capsys):
    run = _copy(tmp_path)
    log = run / "spec/ac/fast/post.log"
    log.write_text(log.read_text().replace("f3db_ghz", "f3db"))
    assert predictions.main(run / "report.json", slice_cells, run / "preamp") == 2
    assert "printed no f3db_ghz" in capsys.readouterr().err


def test_missing_tap_log_fails(slice_cells, tmp_path, capsys):
    run = _copy(tmp_path)
    (run / "spec/tap/slow/post.log").unlink()
    assert predictions.main(run / "report.json", slice_cells, run / "preamp") == 2
    assert "no bench log" in capsys.readouterr().err
