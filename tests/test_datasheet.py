# Datasheet table tests

import shutil
from pathlib import Path

import pytest

from nepreg import datasheet
from nepreg.datasheet import DatasheetError, Row

CASES = Path(__file__).parent / "cases"
MARGIN_ROW = Row("phase_margin_light", "loop.pm_light_deg", low=45, unit="deg")
ERROR_ROW = Row("systematic_error_light", "dc.error_light_mv", low=-20, high=20, unit="mV")


def test_rows_of_the_configuration_include_the_locked_ones():
    rows = {row.name: row for row in datasheet.read_rows()}
    print(f"datasheet: {len(rows)} rows")
    assert rows["phase_margin_light"].low == 45
    assert not rows["phase_margin_light"].project
    assert rows["model_vout"].project
    assert rows["output_noise"].stretch


def test_margin_to_the_nearest_bound():
    assert datasheet.margin(ERROR_ROW, 0.5) == pytest.approx(19.5)
    assert datasheet.margin(ERROR_ROW, -3.0) == pytest.approx(17.0)
    assert datasheet.margin(MARGIN_ROW, 40.0) == pytest.approx(-5.0)


def test_summary_picks_typical_and_worst_in_both_orders():
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    for ordered in (values["phase_margin_light"], list(reversed(values["phase_margin_light"]))):
        summary = datasheet.summarise(MARGIN_ROW, ordered)
        assert summary.typical == 62.5
        assert summary.worst == 55.3
        assert summary.worst_where == "fast_hot"
        assert summary.margin == pytest.approx(10.3)


def test_summary_at_typical_keeps_the_one_nearest_its_bound():
    values = datasheet.read_values(CASES / "datasheet_values.csv")["systematic_error_light"]
    summary = datasheet.summarise(ERROR_ROW, values)
    assert summary.typical == -0.074
    assert summary.worst == 0.089


def test_sample_rows_count_as_typical():
    assert datasheet.corner_of("tt, 3sigma of 50 samples") == "tt"
    assert datasheet.corner_of("fast_hot temp=125 vdd=3.6") == "fast_hot"


def test_garbled_values_fail():
    with pytest.raises(DatasheetError, match="not a number"):
        datasheet.read_values(CASES / "datasheet_garbled.csv")


def test_missing_values_fail():
    with pytest.raises(DatasheetError, match="values file not found"):
        datasheet.read_values(CASES / "datasheet_absent.csv")


def test_printed_figures_by_corner():
    found = datasheet.printed(CASES / "datasheet_run", "model", "gain_light_mv")
    assert found == {"fast_hot": [0.05], "tt": [0.02]}
    assert datasheet.extreme(found, "max") == (0.05, "fast_hot")
    assert datasheet.extreme(found, "min") == (0.02, "tt")
    assert datasheet.extreme(found, "range") == (0.02, 0.05)


def test_figure_never_printed_fails():
    with pytest.raises(DatasheetError, match="printed no spread_mv"):
        datasheet.printed(CASES / "datasheet_run", "model", "spread_mv")


def test_limit_words():
    assert datasheet.limit_text(ERROR_ROW) == "±20 mV"
    assert datasheet.limit_text(MARGIN_ROW) == "at least 45 deg"
    assert datasheet.limit_text(Row("vout", "x", low=1.764, high=1.836, unit="V")) == \
        "1.764 to 1.836 V"


def test_netlist_tag_from_the_cells_of_the_run():
    tags = {name: datasheet.netlist_tag(CASES / "datasheet_netlists" / name)
            for name in ("schematic", "partial")}
    tags["extracted"] = datasheet.netlist_tag(CASES / "datasheet_run" / "model" / "tt")
    print(f"netlist tags: {tags}")
    assert tags["extracted"] == "extracted core"
    assert tags["schematic"] == "schematic, estimated wires"
    assert tags["partial"] == "extracted nepreg_comp; other leaves schematic"
    assert datasheet.source_tag(CASES / "datasheet_run", "model", "tt") == \
        "model, blocks as extracted core"


def test_netlist_tag_without_cells_fails():
    with pytest.raises(DatasheetError, match="run's netlists are unknown"):
        datasheet.netlist_tag(CASES / "datasheet_netlists" / "empty")


def test_row_of_one_corner_says_so():
    row = Row("function_typical", "model.vout_v", low=1.764, high=1.836, unit="V", corners=("tt",))
    summary = datasheet.summarise(row, [("tt", 1.8)])
    words = datasheet.row_words(summary, CASES / "datasheet_run")
    print(f"one-corner row: {words}")
    assert words[3] == "1.8000 V, judged at tt only"
    assert words[6] == "model, blocks as extracted core"


def test_quiescent_current_at_every_corner():
    rows = datasheet.iq_rows(CASES / "datasheet_run")
    print(f"Iq rows: {rows}")
    assert [row[0] for row in rows] == ["tt", "fast_hot", "slow_cold"]
    assert rows[1][1] == "92.3 uA (highest)"
    assert rows[0][1] == "67.0 uA" and rows[0][2] == "extracted core"


@pytest.mark.parametrize("where, folder", [
    ("fast_hot", "fast_hot"),
    ("fast_hot temp=125 vdd=3.6", "fast_hot_temp_125_vdd_3.6"),
    ("tt, 3sigma of 50 samples", "tt"),
    ("slow_cold temp=-40 vdd=2.7", "slow_cold_temp_-40_vdd_2.7"),
])
def test_run_folder_of_a_place(where, folder):
    print(f"{where!r} runs in {datasheet.run_folder(where)}")
    assert datasheet.run_folder(where) == folder


@pytest.mark.parametrize("where", ["", "tt temp125", "tt temp="])
def test_run_folder_of_a_garbled_place(where):
    with pytest.raises(datasheet.DatasheetError) as caught:
        datasheet.run_folder(where)
    print(f"{where!r}: {caught.value}")


def test_mismatch_budget_has_one_line_for_each_group():
    rows = datasheet.mismatch_rows(CASES / "model_budget_run")
    for row in rows:
        print(f"budget line: {row}")
    lines = {row[0]: row for row in rows[:-2]}
    assert list(lines) == ["input pair, mismatch", "NMOS sinks and cascodes, mismatch",
                           "PMOS mirror, cascodes and tail, mismatch", "bias cell, mismatch",
                           "divider halves, mismatch", "trim segment and fine string, mismatch"]
    assert lines["input pair, mismatch"][2:4] == ["8.3 mV", "fast_hot"]
    assert lines["NMOS sinks and cascodes, mismatch"][2:4] == ["5.6 mV", "slow_cold"]
    assert lines["bias cell, mismatch"][2:4] == ["0.015 mV", "fast_hot"]
    assert lines["trim segment and fine string, mismatch"][2:4] == ["0.12 mV", "slow_cold"]
    assert rows[-2][2:4] == ["11.6 mV", "tt"]
    assert rows[-1][2:4] == ["12.3 mV", "slow_cold"]
    for row in rows:
        assert row[1].startswith("3 sigma, model")
        assert row[4] == "model, blocks as extracted core"


def test_mismatch_budget_with_a_group_never_printed_fails(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASES / "model_budget_run", run)
    for log in (run / "model").glob("*/command.log"):
        log.write_text("".join(line for line in log.read_text().splitlines(keepends=True)
                               if not line.startswith("budget_sinks_mv")))
    with pytest.raises(DatasheetError, match="printed no budget_sinks_mv"):
        datasheet.mismatch_rows(run)


def test_mismatch_budget_without_its_total_at_tt_fails(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASES / "model_budget_run", run)
    log = run / "model" / "tt" / "command.log"
    log.write_text(log.read_text().replace("mismatch_3sigma_mv = 11.6\n", ""))
    with pytest.raises(DatasheetError, match="model printed no mismatch_3sigma_mv at tt"):
        datasheet.mismatch_rows(run)


# rows with no value

def test_row_without_value_stands_only_when_pending(tmp_path):
    rows = [datasheet.Row("quiescent_current_corners", "iq.iq_ua", None, 100, "uA"),
            datasheet.Row("logic_bench", "logic.failures", None, 0, "failures")]
    (tmp_path / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        "quiescent_current_corners,tt,69.8,uA,configured\n"
        "quiescent_current_corners,fast_hot,95.9,uA,configured\n")
    values = datasheet.read_values(tmp_path / "values.csv")
    lines = datasheet.characteristic_words(rows, values, {"nepreg:spec:logic_bench"},
                                           CASES / "datasheet_run")
    for line in lines:
        print(f"row: {line}")
    assert lines[1] == ["logic_bench", "at most 0 failures", "not built", "not built", "", "",
                        "listed in signoff/pending"]
    with pytest.raises(DatasheetError, match="row logic_bench has no value"):
        datasheet.characteristic_words(rows, values, {"nepreg:spec:other"},
                                       CASES / "datasheet_run")


def test_pending_list_missing_fails(tmp_path):
    with pytest.raises(DatasheetError, match="missing pending list"):
        datasheet.pending_keys(tmp_path)
