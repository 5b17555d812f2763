"""Sizing sweep tests."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from nepreg import size  # noqa: E402
from nepreg.size import Limit, Result, SizeError, Worst  # noqa: E402
from nepreg.estimate import logical_lines  # noqa: E402

AMP = CASES / "size_amp.spice"
CORNERS = ["tt", "slow", "fast"]


def line_of(text, device):
    return next(line for line in logical_lines(text) if line.split()[0] == device)


# netlist edits

def test_set_params_by_device_name():
    before = AMP.read_text()
    after = size.set_params(before, "amp", {"MA1": {"L": 0.5, "W": 80, "mult": 2},
                                            "xcc": {"L": 133}})
    changed = line_of(after, "XMA1")
    print(f"edited: {changed[:90]}")
    assert " L=0.5 W=80 nf=2 " in changed
    assert " mult=2 " in changed
    assert "* W/nf * 0.29'" in changed and "nrd='0.29 / W'" in changed
    assert " W=30 L=133 " in line_of(after, "XCC")
    assert line_of(after, "XMA2") == line_of(before, "XMA2")
    assert len(after.splitlines()) == len(before.splitlines())


def test_set_params_reads_back():
    after = size.set_params(AMP.read_text(), "amp", {"MA2": {"W": 20, "L": 2}})
    found = size.get_params(after, "amp", "MA2", ["L", "W", "nf"])
    print(f"MA2 after the edit: {found}")
    assert found == {"L": "2", "W": "20", "nf": "2"}


@pytest.mark.parametrize("subckt, edits, message", [
    ("amp", {"MA9": {"L": 1}}, "no device MA9"),
    ("amp", {"MA1": {"Q": 1}}, "has no parameter Q"),
    ("amp", {"Rtail_1": {"R": 1}}, "no device Rtail_1"),
    ("opamp", {"MA1": {"L": 1}}, "no subcircuit opamp"),
])
def test_set_params_fails_when_not_found(subckt, edits, message):
    with pytest.raises(SizeError, match=message):
        size.set_params(AMP.read_text(), subckt, edits, "amp")
    print(f"refused: {message}")


def test_check_netlist_finds_stale_size(tmp_path):
    netlist = tmp_path / "amp.spice"
    netlist.write_text(AMP.read_text())
    size.check_netlist(netlist, "amp", {"MA1": {"L": 1, "W": 40}})
    with pytest.raises(SizeError, match="W=40, 80 expected"):
        size.check_netlist(netlist, "amp", {"MA1": {"W": 80}})


def test_candidates_cover_the_grid():
    found = size.candidates()
    names = {candidate.name for candidate in found}
    areas = {length * width for length, width in size.PAIR_UNITS}
    print(f"{len(found)} candidates, pair areas {areas}")
    expected = (len(size.PAIR_UNITS) * len(size.CC_LENGTHS) * len(size.CF_SIDES)
                * len(size.CFF_LENGTHS) * len(size.CX_LENGTHS))
    assert len(found) == len(names) == expected <= size.MOST_CANDIDATES
    assert len(areas) == 1
    edits = found[0].edits()
    assert sorted(edits["nepreg_ea"]) == sorted(f"M{s}{u}" for s in "AB" for u in "1234")
    cf = edits["nepreg_comp"]["CF"]
    assert cf["MF"] == size.CF_UNITS and cf["W"] == cf["L"]
    assert cf["W"] ** 2 * cf["MF"] == pytest.approx(found[0].cf_side ** 2, rel=2e-3)

    # the Miller capacitor's length is shared by its parallel units
    cc = edits["nepreg_comp"]["CC"]
    assert cc["MF"] == size.CC_UNITS
    assert cc["L"] * cc["MF"] == pytest.approx(found[0].cc_length)

    # so is the feed-forward capacitor's
    cff = found[-1].edits()["nepreg_comp"]["CFF"]
    assert cff["MF"] == size.CFF_UNITS
    assert cff["L"] * cff["MF"] == pytest.approx(found[-1].cff_length)
    assert f"_cff{size.name_part(found[-1].cff_length)}_" in found[-1].name

    # the divider's cancelling capacitor is one unit whose length is swept
    assert found[-1].edits()["nepreg_divider"] == {"CX": {"L": found[-1].cx_length}}
    assert found[-1].name.endswith(f"_cx{size.name_part(found[-1].cx_length)}")


def test_candidates_bounded(monkeypatch):
    monkeypatch.setattr(size, "CFF_LENGTHS", list(range(60, 200, 10)))
    with pytest.raises(SizeError, match=f"at most {size.MOST_CANDIDATES} are allowed"):
        size.candidates()
    print(f"grid of {14 * len(size.CC_LENGTHS) * len(size.CF_SIDES) * len(size.CX_LENGTHS)} "
          "candidates refused")


@pytest.mark.parametrize("options", [["--parallel", "9"], ["--parallel", "3", "--cores", "3"],
                                     ["--cores", "0"]])
def test_runs_bounded(options, capsys):
    with pytest.raises(SystemExit) as caught:
        size.main(options)
    message = capsys.readouterr().err.strip().splitlines()[-1]
    print(f"{' '.join(options)}: {message}")
    assert caught.value.code == 2
    assert f"from 1 to {size.MOST_RUNS} ngspice runs" in message


# worst and margin

@pytest.mark.parametrize("values", [[59.3, 53.3, 61.0], [61.0, 53.3, 59.3]])
def test_worst_of_a_minimum(values):
    found = size.worst([(str(v), v) for v in values], Limit(low=45))
    assert found.value == 53.3
    assert found.margin == pytest.approx(8.3)
    assert found.share == pytest.approx(8.3 / 45)


@pytest.mark.parametrize("values", [[102.4, 142.6], [142.6, 102.4]])
def test_worst_of_a_maximum(values):
    found = size.worst([(str(v), v) for v in values], Limit(high=150))
    assert found.value == 142.6
    assert found.margin == pytest.approx(7.4)


@pytest.mark.parametrize("values, expected", [([-3, 5], 5), ([5, -3], 5),
                                              ([-7, 5], -7), ([5, -7], -7)])
def test_worst_of_a_window(values, expected):
    found = size.worst([(str(v), v) for v in values], Limit(low=-20, high=20))
    assert found.value == expected
    assert found.margin == pytest.approx(20 - abs(expected))
    assert found.share == pytest.approx((20 - abs(expected)) / 20)


# values files

def test_read_corner_values():
    rows = size.read_values(CASES / "size_corners.csv")
    found = size.corner_figure(rows, "systematic_error_light", Limit(-20, 20), CORNERS, "case")
    print(f"worst light error {found.value} at {found.where}")
    assert found.value == -0.25 and found.where.startswith("slow ")
    found = size.corner_figure(rows, "phase_margin_light", Limit(low=45), CORNERS, "case")
    assert (found.value, found.where) == (53.3, "fast")


def test_corner_table_keeps_each_corners_worst():
    rows = size.read_values(CASES / "size_corners.csv")
    table = size.corner_table(rows, "systematic_error_light", Limit(-20, 20), CORNERS, "case")
    print(f"light error by corner: {table}")
    assert list(table) == CORNERS
    assert table == {"tt": 0.111872, "slow": -0.25, "fast": 0.185351}
    table = size.corner_table(rows, "line_step", Limit(-90, 90), CORNERS, "case")
    assert table == {"tt": -57.7, "slow": 74.4, "fast": -49.1}
    found = size.corner_figure(rows, "line_step", Limit(-90, 90), CORNERS, "case")
    assert (found.value, found.where) == (74.4, "slow")


def test_missing_corner_fails():
    rows = size.read_values(CASES / "size_corners.csv")
    with pytest.raises(SizeError, match="no value at hot"):
        size.corner_figure(rows, "phase_margin_light", Limit(low=45), CORNERS + ["hot"], "case")
    with pytest.raises(SizeError, match="no values for psrr_10k"):
        size.corner_figure(rows, "psrr_10k", Limit(low=35), CORNERS, "case")


def test_mismatch_three_sigma():
    rows = size.read_values(CASES / "size_mismatch.csv")
    found = size.mismatch_figure(rows, "mismatch_error", Limit(high=18), 50, "case")
    print(f"3 sigma {found.value:.4f} mV")
    assert found.value == pytest.approx((11.410271279870692 + 11.644428249470693) / 2)
    assert found.margin == pytest.approx(18 - found.value)
    with pytest.raises(SizeError, match="3sigma of 300 samples"):
        size.mismatch_figure(rows, "mismatch_error", Limit(high=18), 300, "case")


@pytest.mark.parametrize("name, message", [
    ("size_missing.csv", "values file not found"),
    ("size_garbled.csv", "'sixty' is not a number"),
    ("size_short_line.csv", "3 fields"),
    ("size_no_header.csv", "header"),
])
def test_bad_values_file_fails(name, message):
    with pytest.raises(SizeError, match=message):
        size.read_values(CASES / name)
    print(f"{name}: refused")


# choice

def result(**shares):
    figures = {}
    for figure in size.FIGURES:
        limit = LIMITS[figure]
        share = shares.get(figure, 0.5)
        bound = limit.low if limit.low is not None else limit.high
        value = bound * (1 + share) if limit.low is not None else bound * (1 - share)
        if limit.low is not None and limit.high is not None:
            value = limit.high * (1 - share)
        figures[figure] = Worst(value, "tt", abs(bound) * share, share)
    return Result(size.Candidate(1, 40, 110, 30, 80, 13), figures)


LIMITS = {
    "phase_margin_light": Limit(low=45), "phase_margin_heavy": Limit(low=45),
    "phase_margin_cload": Limit(low=45), "fb_pole": Limit(low=10),
    "load_step_undershoot": Limit(high=150),
    "psrr_10k": Limit(low=35), "psrr_1m": Limit(low=20),
    "line_step": Limit(-90, 90), "systematic_error_light": Limit(-20, 20), "systematic_error_heavy": Limit(-20, 20),
    "mismatch_error": Limit(high=18),
}


@pytest.mark.parametrize("order", [0, 1])
def test_pick_largest_smallest_margin(order):
    narrow = result(mismatch_error=0.10)
    wide = result(psrr_10k=0.2)
    found = size.pick([narrow, wide] if order == 0 else [wide, narrow], LIMITS)
    assert found is wide


@pytest.mark.parametrize("order", [0, 1])
def test_pick_needs_every_target(order):
    # undershoot 140 mV meets its limit but not its 130 mV target
    missed = result(load_step_undershoot=10 / 150)
    met = result(systematic_error_light=0.05)
    assert size.smallest_share(missed) > size.smallest_share(met)
    found = size.pick([missed, met] if order == 0 else [met, missed], LIMITS)
    assert found is met


@pytest.mark.parametrize("value, met", [(55.0, True), (-55.0, True), (65.0, False),
                                        (-65.0, False)])
def test_window_aim_is_a_magnitude(value, met):
    figure = size.worst([("tt", value)], LIMITS["line_step"])
    print(f"line step {value:+g} mV against a 60 mV aim: {'met' if met else 'missed'}")
    assert size.meets_target("line_step", figure, LIMITS["line_step"], size.AIMS) is met
    assert size.meets_target("line_step", figure, LIMITS["line_step"])


@pytest.mark.parametrize("order", [0, 1])
def test_pick_prefers_the_line_step_aim(order):
    # a 70 mV line step meets its 90 mV limit but not its 60 mV aim
    missed = result(line_step=20 / 90)
    met = result(line_step=0.4, psrr_10k=0.1)
    assert size.smallest_share(missed) > size.smallest_share(met)
    found = size.pick([missed, met] if order == 0 else [met, missed], LIMITS)
    assert found is met
    print(f"line step aim met by {found.figures['line_step'].value:.0f} mV: picked first")


def test_pick_nearest_the_stretch_aim():
    # neither reaches 20 dB at 1 MHz; the nearer is picked despite its narrower margin
    near = result(psrr_1m=-0.2, psrr_10k=0.1)
    far = result(psrr_1m=-0.5)
    assert size.smallest_share(far) > size.smallest_share(near)
    assert size.pick([far, near], LIMITS) is near
    assert size.pick([near, far], LIMITS) is near
    assert "not the PSRR 1 MHz aim" in size.status_text(far, near, LIMITS)
    print("PSRR at 1 MHz short of its aim everywhere: the nearest is picked")


def test_pick_skips_failed_and_may_find_none():
    failed = Result(size.Candidate(1, 40, 110, 30, 80, 13), failure="make wired exited with status 2")
    missed = result(phase_margin_light=3 / 45)
    assert size.pick([failed, missed], LIMITS) is None


def test_targets_follow_the_limits():
    limits = size.read_limits(size.config_files(ROOT / size.CONFIG), size.FIGURES)
    print({name: limit.text() for name, limit in limits.items()})
    assert limits["phase_margin_light"].low == 45
    assert limits["load_step_undershoot"].high == 150
    assert (limits["systematic_error_heavy"].low, limits["systematic_error_heavy"].high) == (-20, 20)
    assert limits["mismatch_error"].high == 18
    assert (limits["line_step"].low, limits["line_step"].high) == (-90, 90)
    for name, target in [*size.TARGETS.items(), *size.AIMS.items()]:
        limit = limits[name]
        if name in size.STRETCH:
            assert target == limit.low
        elif limit.low is not None and limit.high is not None:
            assert 0 < target < limit.high
        else:
            assert target > limit.low if limit.low is not None else target < limit.high


def test_limits_need_every_row(tmp_path):
    own = tmp_path / "own.toml"
    own.write_text('[[spec]]\nname = "psrr_10k"\nfigure = "psrr.psrr_10k_db"\nmin = 35\n')
    with pytest.raises(SizeError, match="no row phase_margin_light"):
        size.read_limits([own], size.FIGURES)
    with pytest.raises(SizeError, match="configuration file not found"):
        size.read_limits([tmp_path / "none.toml"], size.FIGURES)


def test_window_target_needs_a_centred_window(tmp_path):
    rows = "".join(f'[[spec]]\nname = "{name}"\nmin = 0\nmax = 200\n' for name in size.FIGURES)
    own = tmp_path / "own.toml"
    own.write_text(rows)
    with pytest.raises(SizeError, match="window about zero"):
        size.read_limits([own], size.FIGURES)


