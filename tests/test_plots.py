"""Datasheet plot tests."""

import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
NOISE = CASES / "plots_noise.csv"
sys.path.insert(0, str(ROOT))

from nepreg import plots  # noqa: E402
from nepreg.measure import MeasureError  # noqa: E402
from nepreg.plots import PlotError  # noqa: E402
from wrdata import write_wrdata  # noqa: E402

PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"
CELLS = """* The cells of bench step

* nepreg_ea, extracted by Magic
.subckt nepreg_ea vin vss ref fb gate fa pbias pcasc nbias ncasc
.ends
* nepreg_divider, extracted by Magic
.subckt nepreg_divider out fb vss
.ends
"""


def png_size(path):
    data = Path(path).read_bytes()
    assert data[:8] == PNG_SIGNATURE, f"{path} is not a PNG"
    return int.from_bytes(data[16:20], "big"), int.from_bytes(data[20:24], "big")


# supply rejection

def test_psrr_known_answer(tmp_path):
    # 40 dB up to 10 kHz, 20 dB at 100 kHz, 6.02 dB at 1 MHz, with phase that must not count
    freq = [1e3, 1e4, 1e5, 1e6, 1e7]
    v_out = [0.01, 0.01j, -0.1, 0.5j, 1.0]
    write_wrdata(tmp_path / "psrr.dat", "frequency", freq,
                 [("v(out)", np.array(v_out, dtype=complex)), ("v(vin)", np.ones(5, dtype=complex))])
    data = plots.read_psrr(tmp_path)
    print(f"PSRR curve {np.round(data.rejection, 3)} dB, points {data.points}")
    assert data.rejection == pytest.approx([40, 40, 20, 20 * math.log10(2), 0])
    assert data.points["psrr_10k_db"] == (1e4, pytest.approx(40))
    assert data.points["psrr_1m_db"] == (1e6, pytest.approx(20 * math.log10(2)))


def test_two_point_wrdata_refused(tmp_path):
    write_wrdata(tmp_path / "psrr.dat", "frequency", [1e4, 1e6],
                 [("v(out)", np.array([0.01, 0.5], dtype=complex)),
                  ("v(vin)", np.ones(2, dtype=complex))])
    with pytest.raises(MeasureError, match="2 points, at least 5 are needed") as caught:
        plots.read_psrr(tmp_path)
    print(f"two points: {caught.value}")


def test_missing_wrdata_refused(tmp_path):
    with pytest.raises(MeasureError, match="file is missing"):
        plots.read_psrr(tmp_path)


# load step, with the bench's own edges from the configuration

def write_step(folder, dip, over):
    time = np.arange(0, 100.25e-6, 0.5e-6)
    v_out = np.full_like(time, 1.8)
    v_out[np.isclose(time, 20.5e-6)] -= dip
    v_out[np.isclose(time, 61e-6)] += over
    i_load = np.where((time > 20.5e-6) & (time < 60.5e-6), 5e-3, 50e-6)
    write_wrdata(folder / "step.dat", "time", time, [("v(out)", v_out), ("iload", i_load)])


@pytest.mark.parametrize("dip, over", [(0.050, 0.030), (0.030, 0.050)])
def test_step_known_answer(tmp_path, dip, over):
    write_step(tmp_path, dip, over)
    data = plots.read_step(tmp_path, plots.post_arguments("step", tmp_path))
    print(f"step: undershoot {data.undershoot * 1e3:.3f} mV at {data.low_time * 1e6:g} us, "
          f"overshoot {data.overshoot * 1e3:.3f} mV at {data.high_time * 1e6:g} us")
    assert data.undershoot == pytest.approx(dip)
    assert data.overshoot == pytest.approx(over)
    assert data.low_time == pytest.approx(20.5e-6)
    assert data.high_time == pytest.approx(61e-6)
    assert data.i_load.max() == pytest.approx(5e-3)


@pytest.mark.parametrize("printed, agrees", [(50.0, True), (100.0, False), (-50.0, False)])
def test_step_agrees_with_bench(tmp_path, printed, agrees):
    write_step(tmp_path, 0.050, 0.030)
    (tmp_path / "post.log").write_text(
        f"measure step: reading step.dat\nundershoot_mv = {printed}\novershoot_mv = 30\n")
    data = plots.read_step(tmp_path, plots.post_arguments("step", tmp_path))
    found = plots.printed_figures(tmp_path / "post.log")
    if agrees:
        figures = plots.step_figures(data, found, "post.log")
        assert figures[0].plotted == "50.0 mV"
        return
    with pytest.raises(PlotError, match="read off the curve") as caught:
        plots.step_figures(data, found, "post.log")
    print(f"bench printed {printed} mV: {caught.value}")


# line step and supply dips, with the benches' own options from the configuration

def ramp_points(time, points):
    return np.interp(time, [when for when, _ in points], [value for _, value in points])


def write_line_step(folder, excursions):
    """Supply 2.7 to 3.6 V and back, and an output bump of the given size after each edge."""
    time = np.linspace(0, 100e-6, 4001)
    v_vin = ramp_points(time, [(0, 2.7), (20e-6, 2.7), (21e-6, 3.6), (60e-6, 3.6),
                               (61e-6, 2.7), (100e-6, 2.7)])
    for load, (rise, fall) in excursions.items():
        v_out = ramp_points(time, [(0, 1.8), (21e-6, 1.8), (22e-6, 1.8 + rise), (25e-6, 1.8),
                                   (61e-6, 1.8), (62e-6, 1.8 + fall), (65e-6, 1.8),
                                   (100e-6, 1.8)])
        write_wrdata(folder / f"line_step_{load}.dat", "time", time,
                     [("v(out)", v_out), ("v(vin)", v_vin)])


@pytest.mark.parametrize("light, heavy", [((0.030, -0.020), (0.020, -0.030)),
                                          ((-0.020, 0.030), (0.030, 0.020))])
def test_line_step_known_answer(tmp_path, light, heavy):
    write_line_step(tmp_path, {"light": light, "heavy": heavy})
    data = plots.read_line_step(tmp_path, plots.post_arguments("line_step", tmp_path))
    print(f"line step excursions {data.excursions}")
    assert data.excursions["light"] == pytest.approx(light)
    assert data.excursions["heavy"] == pytest.approx(heavy)
    plots.style()
    plots.draw_line_step(data, tmp_path / "line_step.png", "test")
    assert png_size(tmp_path / "line_step.png")[0] > 100


@pytest.mark.parametrize("printed, agrees", [(30.0, True), (-30.0, False), (60.0, False)])
def test_line_step_agrees_with_bench(tmp_path, printed, agrees):
    write_line_step(tmp_path, {"light": (0.030, -0.020), "heavy": (0.020, -0.030)})
    (tmp_path / "post.log").write_text(
        f"rise_light_mv = {printed}\nfall_light_mv = -20\nrise_heavy_mv = 20\n"
        "fall_heavy_mv = -30\n")
    data = plots.read_line_step(tmp_path, plots.post_arguments("line_step", tmp_path))
    found = plots.printed_figures(tmp_path / "post.log")
    if agrees:
        figures = plots.line_step_figures(data, found, "post.log")
        assert [figure.plotted for figure in figures] == ["+30.0 mV", "-20.0 mV", "+20.0 mV",
                                                           "-30.0 mV"]
        return
    with pytest.raises(PlotError, match="read off the curve") as caught:
        plots.line_step_figures(data, found, "post.log")
    print(f"bench printed {printed} mV: {caught.value}")


def write_dips(folder, peaks):
    """One record a case: the output settles, then peaks once at 50 us."""
    time = np.linspace(0, 100e-6, 4001)
    v_vin = ramp_points(time, [(0, 3.3), (20e-6, 3.3), (21e-6, 1.5), (41e-6, 1.5),
                               (42e-6, 3.3), (100e-6, 3.3)])
    for case, peak in peaks.items():
        v_out = ramp_points(time, [(0, 0.0), (5e-6, 1.8), (49e-6, 1.8), (50e-6, peak),
                                   (52e-6, 1.8), (100e-6, 1.8)])
        write_wrdata(folder / f"power_up_dips_{case}.dat", "time", time,
                     [("v(out)", v_out), ("v(vin)", v_vin)])


def test_dips_known_answer(tmp_path):
    peaks = {"100n_light": 1.93, "100n_heavy": 1.86, "1u_light": 1.90, "1u_heavy": 1.84}
    write_dips(tmp_path, peaks)
    data = plots.read_dips(tmp_path, plots.post_arguments("power_up", tmp_path))
    print(f"dip peaks {data.peaks}")
    for case, peak in peaks.items():
        assert data.peaks[case] == (pytest.approx(peak), pytest.approx(50e-6))
    (tmp_path / "post.log").write_text("".join(
        f"brownout_{case}_v = {peak}\n" for case, peak in peaks.items()))
    found = plots.printed_figures(tmp_path / "post.log")
    figures = plots.dip_figures(data, found, "post.log")
    assert figures[0].plotted == "1.930 V"
    plots.style()
    plots.draw_dips(data, tmp_path / "dips.png", "test")
    assert png_size(tmp_path / "dips.png")[0] > 100


def test_dips_case_missing(tmp_path):
    write_dips(tmp_path, {"100n_light": 1.93, "100n_heavy": 1.86, "1u_light": 1.90})
    with pytest.raises(MeasureError) as caught:
        plots.read_dips(tmp_path, plots.post_arguments("power_up", tmp_path))
    print(f"1u_heavy missing: {caught.value}")


def test_printed_figures_refused(tmp_path):
    with pytest.raises(PlotError, match="log not found"):
        plots.printed_figures(tmp_path / "post.log")
    (tmp_path / "post.log").write_text("undershoot_mv = eighty\n")
    with pytest.raises(PlotError, match="not a number"):
        plots.printed_figures(tmp_path / "post.log")
    (tmp_path / "post.log").write_text("undershoot_mv = 80\n")
    found = plots.printed_figures(tmp_path / "post.log")
    with pytest.raises(PlotError, match="overshoot_mv is printed 0 times"):
        plots.printed_values(found, "post.log", "overshoot_mv", 1)


def test_post_arguments_of_the_configuration(tmp_path):
    args = plots.post_arguments("step", tmp_path)
    assert (args.rise_start, args.fall_start, args.fall_end) == (20e-6, 60e-6, 61e-6)
    config = tmp_path / "bad.toml"
    config.write_text('[[bench]]\nname = "step"\npost = "python3 other.py"\n')
    with pytest.raises(PlotError, match="not measured by nepreg.measure step"):
        plots.post_arguments("step", tmp_path, config)


# netlist named in the title

def test_netlist_label(tmp_path):
    (tmp_path / "cells.spice").write_text(CELLS)
    assert plots.netlist_label(tmp_path) == "ea and divider extracted, other leaves on estimated wires"
    (tmp_path / "cells.spice").write_text("* The cells of bench step\n")
    assert plots.netlist_label(tmp_path) == "schematics with estimated wires"
    (tmp_path / "cells.spice").unlink()
    with pytest.raises(PlotError, match="netlist can't be named"):
        plots.netlist_label(tmp_path)


# noise densities

def test_noise_known_answer():
    data = plots.read_noise(NOISE)
    print(f"noise: {len(data.freq)} rows, total {data.densities['total']}")
    assert list(data.freq) == [10, 100, 1000, 10000, 100000]
    assert list(data.densities) == ["total", "amplifier", "divider", "bias", "switches",
                                    "transistors"]
    assert data.densities["total"][0] == 1.3e-6
    assert data.densities["amplifier"][1] == 6e-7
    assert data.densities["divider"][3] == 6e-8
    assert data.densities["bias"][4] == 1e-8
    assert data.densities["switches"][2] == 2e-8
    assert data.densities["transistors"][0] == 1.3e-6


@pytest.mark.parametrize("change, message", [
    (lambda lines: [], "file is empty"),
    (lambda lines: ["frequency_hz,amplifier,total,divider,bias,switches,transistors"] + lines[1:],
     "header is"),
    (lambda lines: ["frequency_hz,total,amplifier,divider,bias,transistors"] + lines[1:],
     "header is"),
    (lambda lines: lines[:1] + ["10,1e-6,1e-6"] + lines[2:], "line 2 has 3 columns"),
    (lambda lines: lines[:2] + ["100,7e-7,six,3e-7,2e-7,2e-8,7e-7"] + lines[3:],
     "line 3 is not numeric"),
    (lambda lines: lines[:2] + ["100,nan,6e-7,3e-7,2e-7,2e-8,7e-7"] + lines[3:], "not finite"),
    (lambda lines: lines[:2] + ["100,7e-7,-6e-7,3e-7,2e-7,2e-8,7e-7"] + lines[3:],
     "negative density"),
    (lambda lines: lines[:1] + [lines[2], lines[1]] + lines[3:], "not positive and increasing"),
    (lambda lines: lines[:2], "1 rows, a curve needs two"),
])
def test_noise_garbled(tmp_path, change, message):
    path = tmp_path / "noise_density.csv"
    path.write_text("\n".join(change(NOISE.read_text().splitlines())) + "\n")
    with pytest.raises(PlotError, match=message) as caught:
        plots.read_noise(path)
    print(f"refused: {caught.value}")


def test_noise_missing(tmp_path):
    with pytest.raises(PlotError, match="file is missing"):
        plots.read_noise(tmp_path / "noise_density.csv")


def test_noise_plot_written(tmp_path):
    plots.style()
    path = tmp_path / "plot_noise.png"
    plots.draw_noise(plots.read_noise(NOISE), path, "Output noise from plots_noise.csv")
    width, height = png_size(path)
    print(f"{path.name}: {width} x {height} px")
    assert (width, height) == (640, 400)


# mismatch histogram

def mismatch_run(tmp_path, upper_end):
    """The four-sample run of the mismatch tests with what signoff adds to a run folder."""
    run = tmp_path / "run"
    shutil.copytree(CASES / "mismatch_run", run)
    nominal = run / "spec" / "dc" / "tt"
    nominal.mkdir()
    (nominal / "run.log").write_text("error_light_mv = 0.5\nerror_heavy_mv = 0.25\n")
    (nominal / "cells.spice").write_text(CELLS)
    three_sigma = 3 * math.sqrt(14 / 3)
    (run / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        f'mismatch_error,"tt, 3sigma of 4 samples",{3 - three_sigma},mV,configured\n'
        f'mismatch_error,"tt, 3sigma of 4 samples",{upper_end},mV,configured\n')
    return run


def test_mismatch_known_answer(tmp_path):
    # samples 1, 2, 3 and 6 mV
    three_sigma = 3 * math.sqrt(14 / 3)
    run = mismatch_run(tmp_path, 3 + three_sigma)
    data = plots.read_mismatch(run)
    figures = plots.mismatch_figures(data, plots.signoff_ends(run, data.samples), "values.csv")
    for figure in figures:
        print(f"{figure.name}: {figure.plotted} ({figure.printed})")
    assert (data.samples, data.nominal, data.mean) == (4, 0.5, pytest.approx(3))
    assert data.ends == (pytest.approx(3 - three_sigma), pytest.approx(3 + three_sigma))


def test_mismatch_disagrees_with_signoff(tmp_path):
    run = mismatch_run(tmp_path, 3 + 2 * 3 * math.sqrt(14 / 3))
    data = plots.read_mismatch(run)
    with pytest.raises(PlotError, match="mean \\+ 3 sigma") as caught:
        plots.mismatch_figures(data, plots.signoff_ends(run, data.samples), "values.csv")
    print(f"refused: {caught.value}")


def test_mismatch_run_missing(tmp_path, capsys):
    status = plots.main(["--reuse", "--mismatch", str(tmp_path / "none"),
                         "--doc", str(tmp_path / "doc")])
    error = capsys.readouterr().err
    print(error)
    assert status == 1
    assert "run folder not found (make mismatch300 makes it)" in error
    assert not (tmp_path / "doc").exists()


def test_noise_origin(tmp_path):
    folder = tmp_path / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    assert plots.noise_origin(folder / "noise_density.csv") == (
        "model", "tt", "netlist not named in the run")
    (folder / "cells.spice").write_text(CELLS)
    assert plots.noise_origin(folder / "noise_density.csv")[2].startswith("ea and divider")
    assert plots.noise_origin(NOISE) == (None, None, "from plots_noise.csv, not a run folder")
