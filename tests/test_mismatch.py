"""Mismatch spread tests."""

import math
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
RUN = CASES / "mismatch_run"
sys.path.insert(0, str(ROOT))

from nepreg import mismatch  # noqa: E402
from nepreg.mismatch import MismatchError  # noqa: E402


def test_spread_of_known_samples():
    values = mismatch.read_samples(RUN, 4, mismatch.FIGURES)
    light = mismatch.spread(values["error_light_mv"])
    heavy = mismatch.spread(values["error_heavy_mv"])
    for line in mismatch.report_lines({"error_light_mv": light, "error_heavy_mv": heavy}):
        print(line)

    # light 1, 2, 3, 6 and heavy -2, 0, 0, 2, with the n - 1 sample sigma
    assert light.mean == pytest.approx(3)
    assert light.sigma == pytest.approx(math.sqrt(14 / 3))
    assert light.three_sigma == pytest.approx(3 * math.sqrt(14 / 3))
    assert (light.least, light.greatest) == (1, 6)
    assert heavy.mean == pytest.approx(0)
    assert heavy.sigma == pytest.approx(math.sqrt(8 / 3))
    assert (heavy.least, heavy.greatest) == (-2, 2)


def test_wrong_sample_count_fails():
    with pytest.raises(MismatchError, match="4 sample folders, 1 to 5 expected"):
        mismatch.read_samples(RUN, 5, mismatch.FIGURES)
    with pytest.raises(MismatchError, match="run folder not found"):
        mismatch.read_samples(CASES / "no_such_run", 4, mismatch.FIGURES)


@pytest.mark.parametrize("replace, message", [
    (("error_heavy_mv = 2", "error_heavy_mv = nan"), "not finite"),
    (("error_heavy_mv = 2", "error_heavy_mv = two"), "not a number"),
    (("error_heavy_mv = 2", ""), "no error_heavy_mv"),
    (("error_light_mv = 6", "error_light_mv = 6\nerror_light_mv = 6"), "printed twice"),
])
def test_garbled_sample_fails(tmp_path, replace, message):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    log = run / "spec" / "dc" / "tt_sample_4" / "run.log"
    log.write_text(log.read_text().replace(*replace))
    with pytest.raises(MismatchError, match=message):
        mismatch.read_samples(run, 4, mismatch.FIGURES)
    print(f"refused: {message}")


def test_missing_log_fails(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    (run / "spec" / "dc" / "tt_sample_2" / "run.log").unlink()
    with pytest.raises(MismatchError, match="log not found"):
        mismatch.read_samples(run, 4, mismatch.FIGURES)


def test_one_sample_has_no_sigma():
    with pytest.raises(MismatchError, match="a sigma needs two"):
        mismatch.spread([1.0])
