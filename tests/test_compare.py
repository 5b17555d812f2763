# Comparison of estimated and extracted wiring

import shutil
from pathlib import Path

import pytest

from nepreg import compare

CASES = Path(__file__).parent / "cases"


def test_estimated_nets_known_answer():
    totals = compare.estimated_nets(CASES / "compare_wired.spice", "tiny")
    print(f"estimated nets: { {net: value * 1e15 for net, value in totals.items()} } fF")
    # a: 1 + 1 + 0.5 to ground, 0.25 and a 0.5 plate to b; b: 2 to ground and the same two
    assert totals["a"] == pytest.approx(3.25e-15)
    assert totals["b"] == pytest.approx(2.75e-15)
    assert totals["vss"] == pytest.approx(4.5e-15)


def test_extracted_nets_known_answer():
    totals = compare.extracted_nets(CASES / "compare_extracted.spice", "tiny")
    print(f"extracted nets: { {net: value * 1e15 for net, value in totals.items()} } fF")
    assert totals["a"] == pytest.approx(1.5e-15)
    assert totals["b"] == pytest.approx(4.5e-15)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_rows_mark_differences_both_ways(order):
    estimated = {order[0]: 2.0e-15, order[1]: 1.0e-15, "c": 1.1e-15, "vss": 9e-15}
    extracted = {order[0]: 1.0e-15, order[1]: 2.0e-15, "c": 1.0e-15, "vss": 9e-15}
    rows = compare.capacitance_rows(estimated, extracted, "vss")
    marked = sorted(row[0] for row in rows if compare.needs_note(row))
    print(f"rows {rows}, marked {marked}")
    assert [row[0] for row in rows] == ["a", "b", "c"]
    assert marked == ["a", "b"]


def test_rows_net_missing_from_extraction():
    rows = compare.capacitance_rows({"a": 3e-15}, {}, "vss")
    print(f"rows {rows}")
    assert rows == [("a", pytest.approx(3.0), 0.0, None)]
    assert compare.needs_note(rows[0])


def test_small_nets_are_not_marked():
    rows = compare.capacitance_rows({"a": 0.2e-15}, {"a": 0.6e-15}, "vss")
    assert not compare.needs_note(rows[0])


@pytest.mark.parametrize("problem", ["missing", "no_subckt", "garbled", "short"])
def test_bad_netlists_fail(tmp_path, problem):
    path = tmp_path / "tiny.spice"
    text = (CASES / "compare_extracted.spice").read_text()
    if problem == "no_subckt":
        path.write_text(text.replace(".subckt tiny", ".subckt other"))
    elif problem == "garbled":
        path.write_text(text.replace("4.0e-15", "4.0x-15"))
    elif problem == "short":
        path.write_text(text.replace("Cw1 vss b 4.0e-15", "Cw1 vss b"))
    with pytest.raises(compare.CompareError) as error:
        compare.extracted_nets(path, "tiny")
    print(f"{problem}: {error.value}")


def write_loop_log(folder, text):
    corner = folder / "spec" / "loop" / "tt"
    corner.mkdir(parents=True, exist_ok=True)
    (corner / "post.log").write_text(text)


def test_loop_figures(tmp_path):
    write_loop_log(tmp_path, "measure loop: reading x\npm_light_deg = 52.5\nfc_light_hz = 1.02e6\n"
                             "pm_heavy_deg = 80\nfc_heavy_hz = 1.1e6\n")
    assert compare.loop_figures(tmp_path, ["tt"]) == {"tt": {
        "pm_light_deg": 52.5, "fc_light_hz": 1.02e6, "pm_heavy_deg": 80.0, "fc_heavy_hz": 1.1e6}}
    write_loop_log(tmp_path, "pm_light_deg = 52x5\nfc_light_hz = 1.02e6\n"
                             "pm_heavy_deg = 80\nfc_heavy_hz = 1.1e6\n")
    with pytest.raises(compare.CompareError):
        compare.loop_figures(tmp_path, ["tt"])
    with pytest.raises(compare.CompareError):
        compare.loop_figures(tmp_path, ["slow_cold"])


def test_loop_figures_missing_figure(tmp_path):
    folder = tmp_path / "spec" / "loop" / "tt"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("pm_light_deg = 52.5\nfc_light_hz = 1e6\npm_heavy_deg = 80\n")
    with pytest.raises(compare.CompareError) as error:
        compare.loop_figures(tmp_path, ["tt"])
    print(error.value)
    assert "fc_heavy_hz" in str(error.value)


def test_drawn_cells():
    text = ('[library]\ncells = ["a", "b", "c"]\n[[cell]]\nname = "b"\nlayout = "l/b.gds"\n'
            '[[cell]]\nname = "a"\nlayout = "l/a.gds"\n[[cell]]\nname = "c"\nnetlist = "x"\n')
    assert compare.drawn_cells(text) == ["a", "b"]


def test_rows_gather_unnamed_nets():
    extracted = {"out": 1.2e-15, "fb": 1.7e-15, "net_1_89_0": 5.0e-15, "net_3_78_0": 3.0e-15,
                 "vss": 20e-15}
    rows = compare.capacitance_rows({"out": 1.0e-15, "fb": 1.8e-15}, extracted, "vss",
                                    named={"out", "fb", "vss", "t1"})
    print(rows)
    assert [row[0] for row in rows] == ["fb", "out", compare.UNNAMED]
    assert rows[-1][1:3] == (0.0, pytest.approx(8.0))
