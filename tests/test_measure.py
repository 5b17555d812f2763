"""Bench measurement tests."""

import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from nepreg import measure  # noqa: E402
from wrdata import write_wrdata  # noqa: E402


# file and CLI helpers

def run_cli(kind, directory, *options, use_env=False):
    command = [sys.executable, "-m", "nepreg.measure", kind, *options]
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if use_env:
        env["SIGNOFF_DIR"] = str(directory)
    else:
        command += ["--dir", str(directory)]
    result = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True,
                            timeout=120)
    figures = []
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (-?\d+(?:\.\d*)?)", line.strip())
        assert match, f"stdout line is not a figure: {line!r}"
        figures.append((match.group(1), float(match.group(2))))
    return result.returncode, figures, result.stderr


def figure_map(figures):
    values = dict(figures)
    assert len(values) == len(figures), f"repeated figure names in {figures}"
    return values


# reference solutions

def bisect_log(function, low, high, iterations=200):
    """Root of function(f) between low and high, bisected in log frequency."""
    f_low, f_high = function(low), function(high)
    assert f_low * f_high <= 0, f"no sign change between {low:g} and {high:g}"
    for _ in range(iterations):
        middle = math.sqrt(low * high)
        value = function(middle)
        if (value < 0) == (f_low < 0):
            low, f_low = middle, value
        else:
            high = middle
    return math.sqrt(low * high)


def bracket(function, f_start, f_stop):
    grid = np.logspace(math.log10(f_start), math.log10(f_stop), 4001)
    values = np.array([function(f) for f in grid])
    change = np.nonzero(np.sign(values[:-1]) != np.sign(values[1:]))[0]
    assert len(change) == 1, f"expected one crossing, found {len(change)}"
    return grid[change[0]], grid[change[0] + 1]


def reference_figures(magnitude, phase, f_start, f_stop):
    """Phase margin, crossover, gain margin and 135 deg point of an analytic T."""
    fc = bisect_log(lambda f: math.log10(magnitude(f)),
                    *bracket(lambda f: math.log10(magnitude(f)), f_start, f_stop))
    f180 = bisect_log(lambda f: phase(f) + 180,
                      *bracket(lambda f: phase(f) + 180, f_start, f_stop))
    target = phase(f_start) - 135
    pole = bisect_log(lambda f: phase(f) - target,
                      *bracket(lambda f: phase(f) - target, f_start, f_stop))
    return 180 + phase(fc), fc, -20 * math.log10(magnitude(f180)), pole


def probe_runs(gain, y11=2e-5, y22=5e-6):
    """Probe quantities of a unilateral loop with the given T, for synthetic loop files."""
    y12 = gain * (y11 + y22)
    det = y11 + y12 + y22
    voltage_run = (-(y12 + y22) / det, -y11 * y22 / det)
    current_run = (1 / det, -y22 / det)
    return voltage_run, current_run


def write_fb_file(directory, freq, pole_hz=1e8, names=("v(out)", "v(fb_ea)")):
    """The divider's transfer from out to fb_ea with one pole, for synthetic loop folders."""
    ratio = 0.5 / (1 + 1j * freq / pole_hz)
    write_wrdata(directory / "loop_fb.dat", "frequency", freq,
                 list(zip(names, (np.full(freq.shape, 2.0 + 0j), 2.0 * ratio))))


def write_loop_files(directory, load, freq, gain, names=("v(fb_div)", "v(fb_ea)", "i(vloop)")):
    write_fb_file(directory, freq)
    (v_div_v, i_loop_v), (v_div_i, i_loop_i) = probe_runs(gain)
    write_wrdata(directory / f"loop_{load}_v.dat", "frequency", freq,
                 list(zip(names, (v_div_v, v_div_v + 1, i_loop_v))))
    write_wrdata(directory / f"loop_{load}_i.dat", "frequency", freq,
                 list(zip(names, (v_div_i, v_div_i + 0j, i_loop_i))))


def poles_gain(dc_gain, poles):
    def gain(f):
        s = 1j * np.asarray(f, dtype=float)
        return dc_gain / np.prod([1 + s / p for p in poles], axis=0)

    def phase(f):
        return -sum(math.degrees(math.atan(f / p)) for p in poles)

    return gain, phase


# loop gain

def read_deck_params(path):
    params = {}
    for line in path.read_text().splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)=(\S+)", line):
                try:
                    params[name.lower()] = float(value)
                except ValueError:
                    pass
    return params


def deck_case(params, load):
    """Load resistance and added capacitance of one case of measure_loop.cir."""
    base = load.removesuffix("_cload")
    return params[f"r{base}"], params["cext"] if load.endswith("_cload") else 0.0


def deck_loop_gain(params, r_load, c_added=0.0):
    """Analytic T of measure_loop.cir as (gain, phase) functions of frequency."""
    def parallel(a, b):
        return a * b / (a + b)

    def factors(f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        z1 = parallel(params["r1"], 1 / (s * params["c1"]))
        z2 = parallel(r_load, 1 / (s * (params["c2"] + c_added)))
        zb = parallel(params["rbot"], parallel(params["rin"], 1 / (s * params["cin"])))
        zo = parallel(z2, params["rtop"] + zb)
        return [params["gm1"] * z1, params["gm2"] * zo, zb / (params["rtop"] + zb)]

    def gain(f):
        return np.prod(factors(f), axis=0)

    def phase(f):
        return float(sum(np.degrees(np.angle(x)) for x in factors(f)))

    return gain, phase


@pytest.fixture(scope="module")
def deck_run(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    folder = tmp_path_factory.mktemp("loop_deck")
    deck = CASES / "measure_loop.cir"
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True,
                            text=True, timeout=300)
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    assert result.returncode == 0, f"ngspice failed, see {folder / 'ngspice.log'}"
    for load in measure.LOOP_CASES:
        for run in "vi":
            assert (folder / f"loop_{load}_{run}.dat").is_file()
    return folder, read_deck_params(deck)


def test_loop_deck_tian_matches_analytic(deck_run):
    folder, params = deck_run
    for load in measure.LOOP_CASES:
        v_run = measure.read_wrdata(folder / f"loop_{load}_v.dat", "frequency")
        i_run = measure.read_wrdata(folder / f"loop_{load}_i.dat", "frequency")
        gain = measure.tian_loop_gain(v_run.vector("v(fb_div)", True),
                                      v_run.vector("i(vloop)", True),
                                      i_run.vector("v(fb_div)", True),
                                      i_run.vector("i(vloop)", True))
        expected, _ = deck_loop_gain(params, *deck_case(params, load))
        band = v_run.scale <= 1e8
        error = np.max(np.abs(gain[band] / expected(v_run.scale[band]) - 1))
        print(f"loop deck {load}: Tian T against analytic T up to 100 MHz, "
              f"worst relative error {error:.2e} (limit 1e-3)")
        assert error < 1e-3


def test_loop_deck_cli(deck_run):
    folder, params = deck_run
    code, figures, stderr = run_cli("loop", folder)
    values = figure_map(figures)
    assert code == 0, stderr
    margins = {}
    for load in measure.LOOP_CASES:
        gain, phase = deck_loop_gain(params, *deck_case(params, load))
        pm, fc, gm, pole = reference_figures(lambda f: abs(gain(f)), phase, 1.0, 1e9)
        got = [values[f"{name}_{load}_{unit}"] for name, unit in
               (("pm", "deg"), ("fc", "hz"), ("gm", "db"), ("pole", "hz"))]
        print(f"loop deck {load}: PM {got[0]:.3f}/{pm:.3f} deg, fc {got[1]:.1f}/{fc:.1f} Hz, "
              f"GM {got[2]:.3f}/{gm:.3f} dB, pole {got[3]:.1f}/{pole:.1f} Hz (measured/analytic)")
        assert abs(got[0] - pm) < 1.0
        assert abs(got[1] / fc - 1) < 0.02
        assert abs(got[2] - gm) < 0.5
        assert abs(got[3] / pole - 1) < 0.02
        margins[load] = pm
    worst = min(margins[load] for load in measure.CLOAD_CASES)
    print(f"loop deck with added capacitance: worst PM {values['pm_cload_deg']:.3f}/{worst:.3f} deg")
    assert abs(values["pm_cload_deg"] - worst) < 1.0

    # rtop, rbot and rin in parallel with cin
    resistance = 1 / (1 / params["rtop"] + 1 / params["rbot"] + 1 / params["rin"])
    pole = 1 / (2 * math.pi * resistance * params["cin"])
    crossover = max(values["fc_light_hz"], values["fc_heavy_hz"])
    print(f"loop deck feedback pole {values['fb_pole_hz']:.4g}/{pole:.4g} Hz, over fc "
          f"{values['fb_pole_over_fc']:.4g}/{pole / crossover:.4g} (measured/analytic)")
    assert abs(values["fb_pole_hz"] / pole - 1) < 0.01
    assert abs(values["fb_pole_over_fc"] / (pole / crossover) - 1) < 0.01


def phase_crossing(phase, low, high, target=-45.0):
    """Frequency where phase(f) falls through target, by bisection in log frequency."""
    for _ in range(200):
        middle = math.sqrt(low * high)
        if phase(middle) > target:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def test_feedback_pole_after_a_lead():
    # a zero at 1 MHz and poles at 2 and 20 MHz lead first, then lag 45 deg near 20 MHz
    def response(f):
        return (1 + 1j * f / 1e6) / ((1 + 1j * f / 2e6) * (1 + 1j * f / 2e7))

    freq = np.logspace(3, 9, 6 * 50 + 1)
    pole = measure.feedback_pole(freq, response(freq))
    expected = phase_crossing(lambda f: math.degrees(np.angle(response(f))), 3e6, 1e9)
    lead = np.degrees(np.angle(response(freq))).max()
    print(f"lead of {lead:.1f} deg, then lag: feedback pole {pole:.5g} Hz, exact {expected:.5g} Hz")
    assert lead > 10.0
    assert abs(pole / expected - 1) < 0.01


@pytest.mark.parametrize("low, high", [(1e7, 1e8), (1e8, 1e7)])
def test_feedback_pole_two_poles_either_order(low, high):
    def response(f):
        return 0.5 / ((1 + 1j * f / low) * (1 + 1j * f / high))

    freq = np.logspace(3, 10, 7 * 50 + 1)
    pole = measure.feedback_pole(freq, response(freq))
    expected = phase_crossing(lambda f: math.degrees(np.angle(response(f))), 1e3, 1e10)
    print(f"poles at {low:g} and {high:g} Hz: feedback pole {pole:.5g} Hz, exact {expected:.5g} Hz")
    assert abs(pole / expected - 1) < 0.01
    assert pole < 1e7


def test_feedback_pole_not_reached():
    freq = np.logspace(3, 9, 301)
    with pytest.raises(measure.MeasureError, match="does not fall 45 deg"):
        measure.feedback_pole(freq, 0.5 / (1 + 1j * freq / 1e10))


def test_loop_feedback_file_missing(tmp_path):
    gain, _ = poles_gain(1000, (100.0, 3e5, 5e6))
    freq = np.logspace(0, 9, 181)
    for load in measure.LOOP_CASES:
        write_loop_files(tmp_path, load, freq, gain(freq))
    (tmp_path / "loop_fb.dat").unlink()
    code, figures, stderr = run_cli("loop", tmp_path)
    values = figure_map(figures)
    print(f"loop folder without loop_fb.dat: exit {code}, printed {sorted(values)}")
    assert code != 0
    assert "fb_pole_hz" not in values and "fb_pole_over_fc" not in values
    assert "pm_light_deg" in values


def test_loop_synthetic_three_poles():
    gain, phase = poles_gain(1000, (100.0, 3e5, 5e6))
    freq = np.logspace(0, 9, 9 * 20 + 1)
    response = gain(freq)
    pm, fc = measure.phase_margin(freq, response)
    gm = measure.gain_margin(freq, response)
    pole = measure.output_pole(freq, response)
    ref = reference_figures(lambda f: abs(gain(f)), phase, 1.0, 1e9)
    print(f"synthetic 3-pole loop (20 points/decade): PM {pm:.3f}/{ref[0]:.3f} deg, "
          f"fc {fc:.1f}/{ref[1]:.1f} Hz, GM {gm:.3f}/{ref[2]:.3f} dB, "
          f"pole {pole:.1f}/{ref[3]:.1f} Hz (measured/analytic)")
    assert abs(pm - ref[0]) < 1.0
    assert abs(fc / ref[1] - 1) < 0.02
    assert abs(gm - ref[2]) < 0.5
    assert abs(pole / ref[3] - 1) < 0.02


def test_loop_output_pole_of_two_pole_loop():
    gain, _ = poles_gain(1e4, (10.0, 1e6))
    freq = np.logspace(-2, 9, 11 * 50 + 1)
    pole = measure.output_pole(freq, gain(freq))
    print(f"two-pole loop, poles 10 Hz and 1 MHz: output pole {pole:.0f} Hz (expected 1 MHz within 1%)")
    assert abs(pole / 1e6 - 1) < 0.01


def test_loop_gain_margin_not_reached(tmp_path):
    gain, _ = poles_gain(1000, (100.0, 3e5))
    freq = np.logspace(0, 9, 9 * 20 + 1)
    direct = measure.gain_margin(freq, gain(freq))
    for load in measure.LOOP_CASES:
        write_loop_files(tmp_path, load, freq, gain(freq))
    code, figures, stderr = run_cli("loop", tmp_path)
    values = figure_map(figures)
    print(f"two-pole loop: gain_margin() {direct}, exit {code}, printed {sorted(values)}, "
          f"stderr says not reached: {'not reached' in stderr}")
    assert direct is None
    assert code == 0
    assert "gm_light_db" not in values and "gm_heavy_db" not in values
    assert "gm_light_db not reached" in stderr and "gm_heavy_db not reached" in stderr
    assert {"pm_light_deg", "fc_light_hz", "pole_light_hz", "pm_heavy_deg"} <= set(values)


@pytest.mark.parametrize("first_pm, second_pm", [(35.0, 62.0), (62.0, 35.0)])
def test_loop_two_crossings_worst_margin(first_pm, second_pm):
    # |T| rises through 1 at 100 Hz and falls through 1 at 1 MHz
    freq = np.logspace(0, 8, 8 * 50 + 1)
    x = np.log10(freq)
    magnitude_db = 20 * (1 - ((x - 4) / 2) ** 2)
    phase = (first_pm - 180) + (second_pm - first_pm) * (x - 2) / 4
    response = 10 ** (magnitude_db / 20) * np.exp(1j * np.radians(phase))
    pm, fc = measure.phase_margin(freq, response)
    crossings = measure.unity_crossings(freq, response)
    expected_fc = 100.0 if first_pm < second_pm else 1e6
    print(f"two unity crossings with PM {first_pm} at 100 Hz and {second_pm} at 1 MHz: "
          f"reported PM {pm:.3f} deg at {fc:.1f} Hz (expected {min(first_pm, second_pm)} deg "
          f"at {expected_fc:g} Hz), {len(crossings)} crossings")
    assert len(crossings) == 2
    assert abs(pm - min(first_pm, second_pm)) < 0.1
    assert abs(fc / expected_fc - 1) < 0.01


def test_loop_subcircuit_names(tmp_path):
    gain, phase = poles_gain(1000, (100.0, 3e5, 5e6))
    freq = np.logspace(0, 9, 181)
    for load in measure.LOOP_CASES:
        write_loop_files(tmp_path, load, freq, gain(freq),
                         names=("v(xdut.fb_div)", "v(xdut.fb_ea)", "i(v.xdut.vloop)"))
    code, figures, stderr = run_cli("loop", tmp_path)
    values = figure_map(figures)
    pm = reference_figures(lambda f: abs(gain(f)), phase, 1.0, 1e9)[0]
    print(f"loop files with subcircuit names: exit {code}, PM {values.get('pm_light_deg')} deg "
          f"(analytic {pm:.3f})")
    assert code == 0, stderr
    assert abs(values["pm_light_deg"] - pm) < 1.0


def test_ambiguous_vector_name(tmp_path):
    time = np.linspace(0, 1e-4, 11)
    write_wrdata(tmp_path / "step.dat", "time", time,
                 [("v(xdut.out)", np.full_like(time, 1.8)), ("v(xload.out)", np.full_like(time, 1.8))])
    table = measure.read_wrdata(tmp_path / "step.dat", "time")
    with pytest.raises(measure.MeasureError) as caught:
        table.vector("v(out)", False)
    print(f"v(out) looked up among v(xdut.out) and v(xload.out): {caught.value}")
    assert "ambiguous" in str(caught.value)


def test_loop_rejects_swapped_runs(tmp_path):
    gain, _ = poles_gain(1000, (100.0, 3e5, 5e6))
    freq = np.logspace(0, 9, 181)
    for load in measure.LOOP_CASES:
        write_loop_files(tmp_path, load, freq, gain(freq))
    light_v = (tmp_path / "loop_light_v.dat").read_text()
    (tmp_path / "loop_light_v.dat").write_text((tmp_path / "loop_light_i.dat").read_text())
    (tmp_path / "loop_light_i.dat").write_text(light_v)
    code, figures, stderr = run_cli("loop", tmp_path)
    names = [name for name, _ in figures]
    print(f"loop with light runs swapped: exit {code}, printed {names}")
    assert code != 0
    assert not any(name.startswith(("pm_light_deg", "fc_light_hz", "gm_light_db", "pole_light_hz"))
                   for name in names)
    assert "pm_heavy_deg" in names and "pm_light_cload_deg" in names
    assert "injection run" in stderr


@pytest.mark.parametrize("light_pole, heavy_pole", [(2e6, 8e6), (8e6, 2e6)])
def test_loop_cload_worst_of_both_loads(tmp_path, light_pole, heavy_pole):
    freq = np.logspace(0, 9, 181)
    poles = {"light_cload": light_pole, "heavy_cload": heavy_pole}
    for load in measure.LOOP_CASES:
        gain, _ = poles_gain(1000, (100.0, poles.get(load, 5e6)))
        write_loop_files(tmp_path, load, freq, gain(freq))
    code, figures, stderr = run_cli("loop", tmp_path)
    values = figure_map(figures)
    worst = min(values["pm_light_cload_deg"], values["pm_heavy_cload_deg"])
    print(f"cload poles {light_pole:g}/{heavy_pole:g} Hz: PM light {values['pm_light_cload_deg']:.2f}, "
          f"heavy {values['pm_heavy_cload_deg']:.2f}, pm_cload_deg {values['pm_cload_deg']:.2f}")
    assert code == 0, stderr
    assert values["pm_cload_deg"] == worst
    lower = "light" if light_pole < heavy_pole else "heavy"
    assert values[f"pm_{lower}_cload_deg"] == worst


def test_loop_cload_missing_case_fails(tmp_path):
    gain, _ = poles_gain(1000, (100.0, 3e5, 5e6))
    freq = np.logspace(0, 9, 181)
    for load in measure.LOOP_CASES:
        if load != "heavy_cload":
            write_loop_files(tmp_path, load, freq, gain(freq))
    code, figures, stderr = run_cli("loop", tmp_path)
    names = [name for name, _ in figures]
    print(f"loop without the heavy_cload runs: exit {code}, printed {names}")
    assert code != 0
    assert "pm_cload_deg" not in names and "pm_light_cload_deg" in names
    assert "heavy_cload" in stderr


def test_loop_rejects_positive_feedback(tmp_path):
    gain, _ = poles_gain(-1000, (100.0, 3e5, 5e6))
    freq = np.logspace(0, 9, 181)
    for load in measure.LOOP_CASES:
        write_loop_files(tmp_path, load, freq, gain(freq))
    code, figures, stderr = run_cli("loop", tmp_path)
    print(f"loop with T(0) = -1000: exit {code}, {len(figures)} figures printed")
    assert code != 0 and not figures
    assert "not negative feedback" in stderr


# supply rejection

def write_psrr(path, freq, db_at_10k, db_at_1m):
    x = np.log10(freq)
    rejection = db_at_10k + (db_at_1m - db_at_10k) * (x - 4) / 2
    v_vin = 2.0 * np.exp(0.3j) * np.ones_like(freq)
    v_out = v_vin * 10 ** (-rejection / 20) * np.exp(-1j * x)
    write_wrdata(path, "frequency", freq, [("v(out)", v_out), ("v(vin)", v_vin)])


@pytest.mark.parametrize("at_10k, at_1m", [(60.0, 25.0), (25.0, 60.0)])
def test_psrr_known_values(tmp_path, at_10k, at_1m):
    freq = np.logspace(math.log10(150), math.log10(1.5e8), 121)
    write_psrr(tmp_path / "psrr.dat", freq, at_10k, at_1m)
    code, figures, stderr = run_cli("psrr", tmp_path)
    values = figure_map(figures)
    print(f"PSRR expected {at_10k}/{at_1m} dB at 10 kHz/1 MHz, measured "
          f"{values.get('psrr_10k_db')}/{values.get('psrr_1m_db')} dB, exit {code}")
    assert code == 0, stderr
    assert abs(values["psrr_10k_db"] - at_10k) < 1e-3
    assert abs(values["psrr_1m_db"] - at_1m) < 1e-3


def test_psrr_outside_sweep(tmp_path):
    freq = np.logspace(math.log10(2e4), 8, 81)
    write_psrr(tmp_path / "psrr.dat", freq, 60.0, 25.0)
    code, figures, stderr = run_cli("psrr", tmp_path)
    values = figure_map(figures)
    print(f"PSRR sweep from 20 kHz: exit {code}, printed {values}")
    assert code != 0
    assert "psrr_10k_db" not in values
    assert abs(values["psrr_1m_db"] - 25.0) < 1e-3


# load step

STEP_EDGES = {"rise-start": 20e-6, "rise-end": 20.1e-6, "fall-start": 60e-6, "fall-end": 60.1e-6}


def step_options(**extra):
    options = []
    for name, value in {**STEP_EDGES, **extra}.items():
        options += [f"--{name}", repr(value)]
    return options


def step_waveform(dip, over, ring=0.0, tau=2e-6):
    """Output with a dip after the rise and an overshoot after the fall.

    A ring of the opposite sign follows each edge 10 us later, so that an
    overshoot search started at the rise (or a dip search run past the fall)
    finds the ring instead.
    """
    time = np.linspace(0, 100e-6, 10001)

    def bump(start):
        u = (time - start) / tau
        return np.where((u > 0) & (u < 2), np.sin(np.pi * u / 2) ** 2, 0.0)

    # put 1 mV of 1 MHz ripple ahead of the rise so that the settle window must average it
    rise, fall = STEP_EDGES["rise-start"], STEP_EDGES["fall-start"]
    ripple = 1e-3 * np.sin(2 * np.pi * 1e6 * time) * (time < rise)
    v_out = (1.8 + ripple - dip * bump(rise) + ring * over * bump(rise + 10e-6)
             + over * bump(fall) - ring * dip * bump(fall + 10e-6))
    return time, v_out


@pytest.mark.parametrize("dip, over", [(0.040, 0.025), (0.025, 0.040)])
def test_step_known_dip_and_overshoot(tmp_path, dip, over):
    # make each ring 1.2 times the figure of the other edge
    time, v_out = step_waveform(dip, over, ring=1.2)
    write_wrdata(tmp_path / "step.dat", "time", time, [("v(out)", v_out)])
    code, figures, stderr = run_cli("step", tmp_path, *step_options())
    values = figure_map(figures)
    peak = 1.8 + 1.2 * over
    print(f"load step with dip {dip * 1e3:g} mV and overshoot {over * 1e3:g} mV: measured "
          f"{values.get('undershoot_mv')} / {values.get('overshoot_mv')} mV, "
          f"peak {values.get('step_peak_v')} V (expected {peak:g} V, the ring)")
    assert code == 0, stderr
    assert abs(values["undershoot_mv"] - dip * 1e3) < 1e-3
    assert abs(values["overshoot_mv"] - over * 1e3) < 1e-3
    assert abs(values["step_peak_v"] - peak) < 1e-6


def test_step_window_without_samples():
    time = np.arange(0, 101e-6, 5e-6)
    v_out = np.full_like(time, 1.8)
    with pytest.raises(measure.MeasureError) as caught:
        measure.undershoot(time, v_out, 12e-6, 60e-6, window=1e-6)
    print(f"settle window 11 to 12 us on a 5 us grid: {caught.value}")
    assert "no samples" in str(caught.value)


def test_step_window_outside_record(tmp_path):
    time, v_out = step_waveform(0.040, 0.025)
    write_wrdata(tmp_path / "step.dat", "time", time, [("v(out)", v_out)])
    code, figures, stderr = run_cli("step", tmp_path, *step_options(**{"settle-window": 30e-6}))
    values = figure_map(figures)
    print(f"settle window of 30 us before a rise at 20 us: exit {code}, printed {values}")
    assert code != 0
    assert "undershoot_mv" not in values and "overshoot_mv" not in values
    assert "step_peak_v" in values


# line step

LINE_EDGES = {"rise-start": 20e-6, "rise-end": 21e-6, "fall-start": 60e-6, "fall-end": 61e-6}


def line_options(**extra):
    options = ["--supply-step", "0.9"]
    for name, value in {**LINE_EDGES, **extra}.items():
        options += [f"--{name}", repr(value)]
    return options


def line_waveform(rise, fall, level=1.8, step=0.9, tau=2e-6):
    """Supply steps of the given height and an output with a bump after each edge.

    Each bump is followed 8 us later by one of the opposite sign and 0.6 times the size, so
    that a search for the maximum alone, or for the first extremum, finds the wrong one. The
    output settles 1 mV higher while the supply is high, as line regulation would leave it.
    """
    time = np.linspace(0, 100e-6, 10001)
    v_vin = 2.7 + step * (ramp(time, [(20e-6, 0), (21e-6, 1)]) - ramp(time, [(60e-6, 0),
                                                                           (61e-6, 1)]))

    def bump(start):
        u = (time - start) / tau
        return np.where((u > 0) & (u < 2), np.sin(np.pi * u / 2) ** 2, 0.0)

    v_out = (level + 1e-3 * (v_vin - 2.7) / 0.9
             + rise * (bump(20e-6) - 0.6 * bump(28e-6))
             + fall * (bump(60e-6) - 0.6 * bump(68e-6)))
    return time, v_out, v_vin


def write_line_step(directory, cases):
    for load, (rise, fall) in cases.items():
        time, v_out, v_vin = line_waveform(rise, fall)
        write_wrdata(directory / f"line_step_{load}.dat", "time", time,
                     [("v(out)", v_out), ("v(vin)", v_vin)])


# the output settles 1 mV higher on the high supply, which each excursion includes
@pytest.mark.parametrize("light, heavy, worst", [
    ((0.070, -0.050), (-0.040, 0.030), 71.0),
    ((-0.050, 0.070), (0.040, -0.030), 69.0),
    ((0.040, -0.030), (-0.080, 0.050), -79.0),
    ((-0.030, 0.040), (0.050, -0.080), -81.0),
])
def test_line_step_known_excursions(tmp_path, light, heavy, worst):
    write_line_step(tmp_path, {"light": light, "heavy": heavy})
    code, figures, stderr = run_cli("line_step", tmp_path, *line_options())
    values = figure_map(figures)
    print(f"line step, light {light}, heavy {heavy} V: {values}")
    assert code == 0, stderr
    for load, (rise, fall) in (("light", light), ("heavy", heavy)):
        assert abs(values[f"rise_{load}_mv"] - (1e3 * rise + 1)) < 1e-3
        assert abs(values[f"fall_{load}_mv"] - (1e3 * fall - 1)) < 1e-3
    assert abs(values["line_step_mv"] - worst) < 1e-3


def test_line_step_supply_that_does_not_step(tmp_path):
    time, v_out, v_vin = line_waveform(0.05, -0.05, step=0.45)
    for load in measure.LOADS:
        write_wrdata(tmp_path / f"line_step_{load}.dat", "time", time,
                     [("v(out)", v_out), ("v(vin)", v_vin)])
    code, figures, stderr = run_cli("line_step", tmp_path, *line_options())
    print(f"supply stepping 0.45 V against 0.9 V: exit {code}, printed {figures}")
    assert code != 0 and not figures
    assert "supply moves 0.450 V" in stderr


@pytest.mark.parametrize("edges, message", [
    ({"fall-start": 99.5e-6, "fall-end": 100e-6}, "before the fall end"),
    ({"rise-end": 19e-6}, "must be ordered"),
])
def test_line_step_bad_edges(tmp_path, edges, message):
    write_line_step(tmp_path, {"light": (0.05, -0.05), "heavy": (0.05, -0.05)})
    code, figures, stderr = run_cli("line_step", tmp_path, *line_options(**edges))
    print(f"edges {edges}: exit {code}, printed {figures}")
    assert code != 0 and not figures
    assert message in stderr


# start-up

def ramp(time, points):
    """Piecewise linear waveform through (time, value) points, flat outside them."""
    times, values = zip(*points)
    return np.interp(time, times, values)


def startup_file(path, out_points, bias_points):
    time = np.arange(0, 200e-6 + 1e-12, 0.05e-6)
    v_vin = ramp(time, [(10e-6, 0.0), (30e-6, 3.3)])
    write_wrdata(path, "time", time, [("v(out)", ramp(time, out_points)), ("v(vin)", v_vin),
                                      ("ibias", ramp(time, bias_points))])


RAMP = ["--ramp-start", "1e-05"]
OUT_CLEAN = [(20e-6, 0.0), (40e-6, 1.8), (45e-6, 1.85), (50e-6, 1.8)]
OUT_BUMP = [(12e-6, 0.0), (14e-6, 1.7), (16e-6, 0.3), (20e-6, 0.3), (40e-6, 1.8)]
OUT_SLOW = [(20e-6, 0.0), (50e-6, 1.8)]
BIAS = [(14e-6, 0.0), (24e-6, 10e-6)]


def startup_figures(figures):
    names = ["t90_us", "bias_t90_us", "bias_vin_v", "vout_v", "startup_peak_v"]
    assert [name for name, _ in figures] == names * 2
    return dict(figures[:5]), dict(figures[5:])


def test_startup_known_crossing(tmp_path):
    startup_file(tmp_path / "startup_light.dat", OUT_CLEAN, BIAS)
    startup_file(tmp_path / "startup_heavy.dat", OUT_SLOW, BIAS)
    code, figures, stderr = run_cli("startup", tmp_path, *RAMP, "--bias-design", "1e-05")
    assert code == 0, stderr
    light, heavy = startup_figures(figures)
    print(f"start-up light: t90 {light['t90_us']} us (28), bias t90 {light['bias_t90_us']} us (13), "
          f"vin {light['bias_vin_v']} V (2.145), vout {light['vout_v']} V (1.8), "
          f"peak {light['startup_peak_v']} V (1.85); heavy t90 {heavy['t90_us']} us (37)")
    assert abs(light["t90_us"] - 28.0) < 1e-3
    assert abs(light["bias_t90_us"] - 13.0) < 1e-3
    assert abs(light["bias_vin_v"] - 2.145) < 1e-4
    assert abs(light["vout_v"] - 1.8) < 1e-6
    assert abs(light["startup_peak_v"] - 1.85) < 1e-6
    assert abs(heavy["t90_us"] - 37.0) < 1e-3
    assert abs(heavy["startup_peak_v"] - 1.8) < 1e-6


def test_startup_bump_before_rise(tmp_path):
    for load in measure.LOADS:
        startup_file(tmp_path / f"startup_{load}.dat", OUT_BUMP, BIAS)
    code, figures, stderr = run_cli("startup", tmp_path, *RAMP)
    assert code == 0, stderr
    light, _ = startup_figures(figures)
    expected = 10.0 + 20.0 * 1.32 / 1.5
    print(f"start-up with a 1.7 V bump at 14 us: t90 {light['t90_us']} us "
          f"(expected {expected:.3f}, the bump would give about 3.9)")
    assert abs(light["t90_us"] - expected) < 1e-3


@pytest.mark.parametrize("settled, passes", [(3e-6, False), (6e-6, True)])
def test_startup_bias_design(tmp_path, settled, passes):
    startup_file(tmp_path / "startup_light.dat", OUT_CLEAN, [(14e-6, 0.0), (24e-6, settled)])
    startup_file(tmp_path / "startup_heavy.dat", OUT_CLEAN, BIAS)
    code, figures, stderr = run_cli("startup", tmp_path, *RAMP, "--bias-design", "1e-05")
    names = [name for name, _ in figures]
    print(f"start-up with settled bias {settled * 1e6:g} uA, design 10 uA: exit {code}, "
          f"bias_t90_us printed {names.count('bias_t90_us')} times")
    if passes:
        assert code == 0, stderr
        assert names.count("bias_t90_us") == 2
    else:
        assert code != 0
        assert names.count("bias_t90_us") == 1 and names.count("bias_vin_v") == 1
        assert "bias_t90_us" in stderr and "below half" in stderr
        assert names.count("t90_us") == 2


# quiescent current

def test_iq_time_average(tmp_path):
    time = np.concatenate((np.linspace(0, 10e-6, 1001), np.linspace(10e-6, 100e-6, 10)[1:]))
    i_load = np.full_like(time, 1e-3)
    i_supply = i_load + 50e-6 - 0.4 * time
    write_wrdata(tmp_path / "iq.dat", "time", time, [("isupply", i_supply), ("iload", i_load)])
    code, figures, stderr = run_cli("iq", tmp_path, "--from", "5e-06", "--to", "6e-05",
                                    use_env=True)
    values = figure_map(figures)
    sample_mean = np.mean((i_supply - i_load)[(time >= 5e-6) & (time <= 60e-6)]) * 1e6
    print(f"iq ramp 50 to 10 uA on a nonuniform grid, window 5 to 60 us: measured "
          f"{values.get('iq_ua')} uA (expected 37, end value 26, sample mean {sample_mean:.2f})")
    assert code == 0, stderr
    assert abs(values["iq_ua"] - 37.0) < 1e-4


# power-up

POWER_UP_RAMPS = ["2u", "1m"]


def power_up_file(path, peak, settled=1.8, rise=2e-6, tail=None):
    """Power-up record with a known peak at the ramp end, settling 5 us later.

    tail, as (time before the end, value) points, replaces the last part of the output.
    """
    stop = rise + 30e-6
    time = np.linspace(0, stop, 3001)
    v_vin = ramp(time, [(0.0, 0.0), (rise, 3.3)])
    points = [(0.0, 0.0), (0.6 * rise, 1.5), (rise, peak), (rise + 5e-6, settled)]
    if tail:
        points += [(stop - before, value) for before, value in tail]
    time = np.union1d(time, [point for point, _ in points])
    write_wrdata(path, "time", time, [("v(out)", ramp(time, points)),
                                      ("v(vin)", ramp(time, [(0.0, 0.0), (rise, 3.3)]))])


def power_up_cases(directory, peaks):
    """One file a case, peaks given as {case: peak}, others at 1.85 V."""
    for ramp_name in POWER_UP_RAMPS:
        for load in measure.LOADS:
            case = f"{ramp_name}_{load}"
            power_up_file(directory / f"power_up_{case}.dat", peaks.get(case, 1.85))
    return ["--ramps", *POWER_UP_RAMPS]


def test_power_up_known_peaks(tmp_path):
    peaks = {"2u_light": 1.91, "2u_heavy": 1.87, "1m_light": 1.83, "1m_heavy": 1.805}
    options = power_up_cases(tmp_path, peaks)
    code, figures, stderr = run_cli("power_up", tmp_path, *options)
    values = figure_map(figures)
    print(f"power-up peaks {peaks}: measured {values}, exit {code}")
    assert code == 0, stderr
    assert set(values) == {f"peak_{case}_v" for case in peaks} | {"power_up_peak_v"}
    for case, peak in peaks.items():
        assert abs(values[f"peak_{case}_v"] - peak) < 1e-6
    assert abs(values["power_up_peak_v"] - 1.91) < 1e-6
    assert "highest peak in case 2u_light" in stderr


@pytest.mark.parametrize("first, second", [(1.95, 1.90), (1.90, 1.95)])
def test_power_up_worst_case(tmp_path, first, second):
    options = power_up_cases(tmp_path, {"2u_light": first, "1m_heavy": second})
    code, figures, stderr = run_cli("power_up", tmp_path, *options)
    values = figure_map(figures)
    worst = "2u_light" if first > second else "1m_heavy"
    print(f"power-up peaks {first} V (2u_light) and {second} V (1m_heavy): worst "
          f"{values.get('power_up_peak_v')} V, expected {max(first, second)} V in {worst}")
    assert code == 0, stderr
    assert abs(values["power_up_peak_v"] - max(first, second)) < 1e-6
    assert f"highest peak in case {worst}" in stderr


def test_power_up_missing_case(tmp_path):
    options = power_up_cases(tmp_path, {"1m_heavy": 1.97})
    (tmp_path / "power_up_1m_heavy.dat").unlink()
    code, figures, stderr = run_cli("power_up", tmp_path, *options)
    values = figure_map(figures)
    print(f"power-up with the 1m_heavy file missing: exit {code}, printed {sorted(values)}")
    assert code != 0
    assert "power_up_peak_v" not in values and "peak_1m_heavy_v" not in values
    assert {"peak_2u_light_v", "peak_2u_heavy_v", "peak_1m_light_v"} == set(values)
    assert "case 1m_heavy" in stderr and "missing" in stderr


def test_power_up_garbled_case(tmp_path):
    options = power_up_cases(tmp_path, {})
    garble(tmp_path / "power_up_2u_heavy.dat", "text")
    code, figures, stderr = run_cli("power_up", tmp_path, *options)
    values = figure_map(figures)
    print(f"power-up with the 2u_heavy file garbled: exit {code}, printed {sorted(values)}")
    assert code != 0
    assert "power_up_peak_v" not in values and "peak_2u_heavy_v" not in values
    assert "case 2u_heavy" in stderr and "not numeric" in stderr


@pytest.mark.parametrize("tail, passes", [
    ([], True),
    ([(20e-6, 1.83)], True),
    ([(20e-6, 1.84)], False),
    ([(20e-6, 1.77)], True),
    ([(20e-6, 1.76)], False),
    ([(20e-6, 0.3)], False),
    # rising through the last 5 us to 1.8 V averages 1.75 V
    ([(5e-6, 1.7), (0.0, 1.8)], False),
    # low until 5.5 us before the end, then settled
    ([(20e-6, 1.5), (5.5e-6, 1.5), (5.4e-6, 1.8)], True),
])
def test_power_up_settled(tmp_path, tail, passes):
    options = power_up_cases(tmp_path, {})
    power_up_file(tmp_path / "power_up_1m_light.dat", 1.85, tail=tail)
    code, figures, stderr = run_cli("power_up", tmp_path, *options)
    values = figure_map(figures)
    print(f"power-up with the 1m_light output ending as {tail}: exit {code}, "
          f"peak printed {'peak_1m_light_v' in values}")
    if passes:
        assert code == 0, stderr
        assert "power_up_peak_v" in values
    else:
        assert code != 0
        assert "peak_1m_light_v" not in values and "power_up_peak_v" not in values
        assert "case 1m_light" in stderr and "not within 2% of 1.8 V" in stderr


# output short

SHORT_START = 10e-6
SHORT = ["--short-start", "1e-05"]


def short_waveform(settled=15e-3, surge=85e-3, tau=50e-9, dip=0.02, ring_hz=None):
    """Short current that jumps to settled + surge at the start and decays with tau.

    Without ring_hz a smooth dip of dip * settled, 1 us wide, follows 0.5 us after the
    start, inside the settling band. With ring_hz the surge rings as a damped cosine.
    """
    time = np.arange(0, 30e-6 + 1e-12, 2e-9)
    after = time >= SHORT_START
    t = np.where(after, time - SHORT_START, 0.0)
    if ring_hz is None:
        u = (t - 0.5e-6) / 1e-6
        bump = np.where((u > 0) & (u < 1), np.sin(np.pi * u) ** 2, 0.0)
        current = settled + surge * np.exp(-t / tau) - dip * settled * bump
    else:
        current = settled + surge * np.exp(-t / tau) * np.cos(2 * np.pi * ring_hz * t)
    return time, np.where(after, current, 0.0)


def limit_files(directory, light=None, heavy=None):
    for load, (time, current) in (("light", light or short_waveform()),
                                  ("heavy", heavy or short_waveform())):
        write_wrdata(directory / f"limit_{load}.dat", "time", time,
                     [("ishort", current), ("ipass", 1.05 * current + 5e-3)])


def test_limit_known_response(tmp_path):
    limit_files(tmp_path, heavy=short_waveform(settled=14e-3, surge=96e-3))
    code, figures, stderr = run_cli("limit", tmp_path, *SHORT)
    assert code == 0, stderr
    light = dict(figures[:5])
    worst = dict(figures[10:])
    settle = 50e-3 * math.log(85 / (0.05 * 15))
    print(f"short from 15 mA settled with an 85 mA surge, tau 50 ns, 2% dip: settled "
          f"{light['short_current_ma']} mA, peak {light['short_peak_ma']} mA (100), pass peak "
          f"{light['pass_peak_ma']} mA (110), settling {light['short_settle_us']} us "
          f"({settle:.4f}), dip {light['short_undershoot_pct']}% (2); worst peak "
          f"{worst['short_peak_ma']} mA (110)")
    assert abs(light["short_current_ma"] - 15.0) < 1e-3
    assert abs(light["short_peak_ma"] - 100.0) < 1e-6
    assert abs(light["pass_peak_ma"] - 110.0) < 1e-6
    assert abs(light["short_settle_us"] - settle) < 2e-3
    assert abs(light["short_undershoot_pct"] - 2.0) < 1e-3
    assert abs(worst["short_peak_ma"] - 110.0) < 1e-6
    assert abs(worst["pass_peak_ma"] - 120.5) < 1e-6


def test_limit_ringing(tmp_path):
    ring_hz, tau, surge, settled = 2e6, 1e-6, 85e-3, 15e-3
    omega = 2 * math.pi * ring_hz
    first_min = (math.pi - math.atan(1 / (omega * tau))) / omega
    expected = -100 * surge * math.exp(-first_min / tau) * math.cos(omega * first_min) / settled
    limit_files(tmp_path, light=short_waveform(settled, surge, tau, ring_hz=ring_hz))
    code, figures, stderr = run_cli("limit", tmp_path, *SHORT)
    values = dict(figures[10:])
    print(f"short ringing at 2 MHz with tau 1 us: dip {values['short_undershoot_pct']}% "
          f"(expected {expected:.2f}, the row allows 10)")
    assert code == 0, stderr
    assert abs(values["short_undershoot_pct"] - expected) < 0.05
    assert values["short_undershoot_pct"] > 10


@pytest.mark.parametrize("shape, reason", [
    # rising by half over the last 5 us, so it ends outside the band
    ("drift", "ends at"),
    # a 10% step 1 us before the end, inside the band at the end but within the tail
    ("late_step", "within the settling tail"),
])
def test_limit_not_settled(tmp_path, shape, reason):
    time, current = short_waveform()
    if shape == "drift":
        current = current * (1 + 0.5 * np.clip((time - 25e-6) / 5e-6, 0, 1))
    else:
        current = current * np.where(time >= 29e-6, 1.1, 1.0)
    limit_files(tmp_path, heavy=(time, current))
    code, figures, stderr = run_cli("limit", tmp_path, *SHORT)
    names = [name for name, _ in figures]
    print(f"short current not settled ({shape}): exit {code}, {len(names)} figures, "
          f"{stderr.splitlines()[2]}")
    assert code != 0
    assert names == ["short_current_ma", "short_peak_ma", "pass_peak_ma", "short_settle_us",
                     "short_undershoot_pct"]
    assert reason in stderr


@pytest.mark.parametrize("start", [0.0, 29e-6])
def test_limit_start_outside(tmp_path, start):
    limit_files(tmp_path)
    code, figures, stderr = run_cli("limit", tmp_path, "--short-start", repr(start))
    print(f"short start at {start * 1e6:g} us: exit {code}, {len(figures)} figures")
    assert code != 0
    assert not figures


# saturation headroom

SHOW_WIDTH = 21


def mos(vds, vdsat, vgs=1.0, current=1e-6):
    return {"vds": vds, "vdsat": vdsat, "vgs": vgs, "id": current}


def write_show(path, devices, per_block=3):
    """Write a table as ngspice's show does, names cut to 21 characters."""
    lines = []
    items = list(devices.items())
    for start in range(0, len(items), per_block):
        block = items[start:start + per_block]
        lines.append(" BSIM4v5: Berkeley Short Channel IGFET Model-4")
        lines.append(f"{'device':>11} " + " ".join(f"{name[:SHOW_WIDTH]:>21}" for name, _ in block))
        lines.append(f"{'model':>11} " + " ".join(f"{'nhv_model':>21}" for _ in block))
        for row in measure.SHOW_ROWS:
            lines.append(f"{row:>11} " + " ".join(f"{values[row]:>21.6g}" for _, values in block))
        lines.append("")
    Path(path).write_text("\n".join(lines) + "\n")


def project_exclusions():
    """The --exclude list of the headroom bench in the sign-off configuration."""
    config = tomllib.loads((ROOT / "signoff" / "nepreg.toml").read_text())
    post = next(bench["post"] for bench in config["bench"] if bench["name"] == "headroom")
    words = post.split()
    return words[words.index("--exclude") + 1:]


def copy_tt_tables(directory):
    for load in measure.LOADS:
        shutil.copy(CASES / f"headroom_tt_{load}.txt", directory / f"headroom_{load}.txt")


def test_headroom_known_tables(tmp_path):
    copy_tt_tables(tmp_path)
    exclusions = project_exclusions()
    code, figures, stderr = run_cli("headroom", tmp_path, "--exclude", *exclusions)
    values = figure_map(figures)
    print(f"headroom of the tt tables, {len(exclusions)} exclusions: {values} "
          "(expected 154.671 mV, xea.mla, and 156.163 mV, xea.mlb)")
    assert code == 0, stderr
    assert abs(values["headroom_light_mv"] - 154.671) < 1e-6
    assert abs(values["headroom_heavy_mv"] - 156.163) < 1e-6
    assert abs(values["headroom_mv"] - 154.671) < 1e-6
    assert "light: worst device xea.mla" in stderr
    assert "heavy: worst device xea.mlb" in stderr
    assert stderr.count("60 devices, 22 excluded, 0 shorted dummies skipped") == 2

    # without exclusions the start-up branch sets the figure
    code, figures, stderr = run_cli("headroom", tmp_path)
    values = figure_map(figures)
    print(f"headroom of the tt tables without exclusions: {values} (expected -1594.565 mV)")
    assert code == 0, stderr
    assert abs(values["headroom_light_mv"] - (358.755 - 1953.32)) < 1e-6
    assert "worst device xbias.msp3" in stderr


def test_headroom_ngspice_table(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    result = subprocess.run(["ngspice", "-b", str(CASES / "measure_show.cir")], cwd=tmp_path,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr

    # collect what print gave for each pass
    printed = []
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"@m\.xdut\.(\w+)\.x(\w+)\.mmain\[(\w+)\] = (\S+)", line.strip())
        if match:
            block, device, row, value = match.groups()
            if not printed or (f"{block}.{device}", row) in printed[-1]:
                printed.append({})
            printed[-1][(f"{block}.{device}", row)] = float(value)
    assert len(printed) == 2 and all(len(run) == 15 for run in printed)

    expected = {}
    for load, run in zip(measure.LOADS, printed):
        table = measure.read_show(tmp_path / f"headroom_{load}.txt")
        keys = {measure.device_key(name): values for name, values in table.items()}
        assert len(keys) == 5
        error = max(abs(keys[key][row] / value - 1) if value else abs(keys[key][row])
                    for (key, row), value in run.items())
        print(f"show table at {load} load against print: worst relative error {error:.1e}")
        assert error < 1e-5
        expected[load] = min(run[(key, "vds")] - run[(key, "vdsat")]
                             for key in ("xstage.mn", "xstage.mp", "xbias.moff"))

    code, figures, stderr = run_cli("headroom", tmp_path, "--exclude", "xbias.md")
    values = figure_map(figures)
    print(f"ngspice tables with xbias.md excluded: {values}, expected "
          f"{expected['light'] * 1e3:.3f} and {expected['heavy'] * 1e3:.3f} mV (xstage.mp)")
    assert code == 0, stderr
    for load in measure.LOADS:
        assert abs(values[f"headroom_{load}_mv"] - 1e3 * expected[load]) < 0.01
    assert stderr.count("worst device xstage.mp") == 2
    assert stderr.count("1 shorted dummies skipped") == 2

    code, figures, stderr = run_cli("headroom", tmp_path)
    values = figure_map(figures)
    print(f"ngspice tables, nothing excluded: {values} (the weak diode xbias.md, about -11 mV)")
    assert code == 0, stderr
    assert -12.0 < values["headroom_mv"] < -10.0
    assert "worst device xbias.md" in stderr


def ordered_table(worst_mv, worst_first):
    """Three blocks of devices with the one at worst_mv first or last."""
    devices = {f"m.xdut.xea.xm{unit}.msky130": mos(0.9, 0.3) for unit in "abcde"}
    devices["m.xdut.xbias.xmn1.msky130"] = mos(0.5, 0.2)
    worst = ("m.xdut.xpass.xmp.msky130", mos(0.2 + worst_mv * 1e-3, 0.2))
    items = list(devices.items())
    items = [worst] + items if worst_first else items + [worst]
    return dict(items)


@pytest.mark.parametrize("light_mv, heavy_mv", [(40.0, 70.0), (70.0, 40.0)])
@pytest.mark.parametrize("worst_first", [True, False])
def test_headroom_worst(tmp_path, light_mv, heavy_mv, worst_first):
    write_show(tmp_path / "headroom_light.txt", ordered_table(light_mv, worst_first))
    write_show(tmp_path / "headroom_heavy.txt", ordered_table(heavy_mv, worst_first))
    code, figures, stderr = run_cli("headroom", tmp_path, "--exclude", "xbias.mn1")
    values = figure_map(figures)
    worst_load = "light" if light_mv < heavy_mv else "heavy"
    print(f"headroom {light_mv}/{heavy_mv} mV, worst device {'first' if worst_first else 'last'}: "
          f"{values}, exit {code}")
    assert code == 0, stderr
    assert abs(values["headroom_light_mv"] - light_mv) < 1e-3
    assert abs(values["headroom_heavy_mv"] - heavy_mv) < 1e-3
    assert abs(values["headroom_mv"] - 40.0) < 1e-3
    assert stderr.count("worst device xpass.mp") == 2
    assert f"smallest headroom at {worst_load} load" in stderr


def test_headroom_block_exclusion(tmp_path):
    devices = ordered_table(60.0, False)
    devices["m.xdut.xtrim.xmq0.msky"] = mos(0.001, 0.3)
    devices["m.xdut.xtrim.xmq1.msky"] = mos(0.002, 0.3)
    for load in measure.LOADS:
        write_show(tmp_path / f"headroom_{load}.txt", devices)
    code, figures, stderr = run_cli("headroom", tmp_path)
    values = figure_map(figures)
    print(f"headroom with two idle latch devices: {values.get('headroom_mv')} mV (expected -299)")
    assert code == 0, stderr
    assert abs(values["headroom_mv"] - (-299.0)) < 1e-3

    code, figures, stderr = run_cli("headroom", tmp_path, "--exclude-block", "xtrim")
    values = figure_map(figures)
    print(f"headroom with the block xtrim left out: {values.get('headroom_mv')} mV (expected 60)")
    assert code == 0, stderr
    assert abs(values["headroom_mv"] - 60.0) < 1e-3
    assert stderr.count("2 excluded") == 2

    code, figures, stderr = run_cli("headroom", tmp_path, "--exclude-block", "xtrim", "xlatch")
    print(f"headroom with a block that does not exist left out: exit {code}")
    assert code != 0 and not figures
    assert stderr.count("excluded blocks xlatch match no device") == 2


def test_headroom_exclusion_matches_nothing(tmp_path):
    copy_tt_tables(tmp_path)
    exclusions = project_exclusions() + ["xbias.msp4"]
    code, figures, stderr = run_cli("headroom", tmp_path, "--exclude", *exclusions)
    print(f"headroom with xbias.msp4 excluded, a device that does not exist: exit {code}, "
          f"{len(figures)} figures")
    assert code != 0 and not figures
    assert stderr.count("excluded xbias.msp4 match no device") == 2


@pytest.mark.parametrize("vds, vgs, skipped", [(0.0004, 0.0002, True), (0.0005, 0.9, False),
                                               (0.32, 0.0005, False)])
def test_headroom_dummy(tmp_path, vds, vgs, skipped):
    devices = ordered_table(60.0, False)
    devices["m.xdut.xea.xmdummy1.msky"] = mos(vds, 0.3, vgs)
    for load in measure.LOADS:
        write_show(tmp_path / f"headroom_{load}.txt", devices)
    code, figures, stderr = run_cli("headroom", tmp_path)
    values = figure_map(figures)
    expected = 60.0 if skipped else min(60.0, (vds - 0.3) * 1e3)
    print(f"headroom with a device at vds {vds} V, vgs {vgs} V: {values.get('headroom_mv')} mV "
          f"(expected {expected:g})")
    assert code == 0, stderr
    assert abs(values["headroom_mv"] - expected) < 1e-3
    assert stderr.count(f"{1 if skipped else 0} shorted dummies skipped") == 2


def garble_show(path, mode):
    text = path.read_text()
    lines = text.splitlines()
    if mode == "text":
        text = text.replace("0.273236", "0.27x236")
    elif mode == "short":
        index = next(k for k, line in enumerate(lines) if "0.273236" in line)
        lines[index] = lines[index].replace("0.273236", "")
        text = "\n".join(lines)
    elif mode == "no_row":
        index = [k for k, line in enumerate(lines) if line.split()[:1] == ["vdsat"]][3]
        text = "\n".join(lines[:index] + lines[index + 1:])
    elif mode == "cut_name":
        text = text.replace("m.xdut.xea.xmla.msky1", "m.xdut.xea.xmla")
    elif mode == "twice":
        text = text.replace("m.xdut.xea.xmlb.msky1", "m.xdut.xea.xmla.msky1")
    elif mode == "empty":
        text = ""
    elif mode == "no_table":
        text = "\n".join(line for line in lines if not line.split()[:1] == ["device"])
    path.write_text(text)


@pytest.mark.parametrize("mode", ["text", "short", "no_row", "cut_name", "twice", "empty",
                                  "no_table", "missing"])
def test_headroom_garbled(tmp_path, mode):
    copy_tt_tables(tmp_path)
    if mode == "missing":
        (tmp_path / "headroom_light.txt").unlink()
    else:
        garble_show(tmp_path / "headroom_light.txt", mode)
    code, figures, stderr = run_cli("headroom", tmp_path, "--exclude", *project_exclusions())
    values = figure_map(figures)
    reason = next(line for line in stderr.splitlines() if "FAIL headroom_light_mv" in line)
    print(f"headroom, light table garbled ({mode}): exit {code}, printed {sorted(values)}; {reason}")
    assert code != 0
    assert set(values) == {"headroom_heavy_mv"}


def test_no_run_folder():
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    result = subprocess.run([sys.executable, "-m", "nepreg.measure", "iq", "--from", "0",
                             "--to", "1"], cwd=ROOT, env=env, capture_output=True, text=True,
                            timeout=60)
    print(f"no SIGNOFF_DIR and no --dir: exit {result.returncode}, stdout {result.stdout!r}")
    assert result.returncode != 0 and not result.stdout


# missing and garbled files

def write_valid(kind, directory):
    """Valid inputs for one kind and the options its CLI needs."""
    if kind == "loop":
        gain, _ = poles_gain(1000, (100.0, 3e5, 5e6))
        freq = np.logspace(0, 9, 181)
        for load in measure.LOOP_CASES:
            write_loop_files(directory, load, freq, gain(freq))
        return []
    if kind == "psrr":
        write_psrr(directory / "psrr.dat", np.logspace(2, 8, 61), 60.0, 25.0)
        return []
    if kind == "step":
        time, v_out = step_waveform(0.040, 0.025)
        write_wrdata(directory / "step.dat", "time", time, [("v(out)", v_out)])
        return step_options()
    if kind == "startup":
        for load in measure.LOADS:
            startup_file(directory / f"startup_{load}.dat", OUT_CLEAN, BIAS)
        return RAMP
    if kind == "power_up":
        return power_up_cases(directory, {})
    if kind == "line_step":
        write_line_step(directory, {"light": (0.05, -0.04), "heavy": (0.03, -0.06)})
        return line_options()
    if kind == "limit":
        limit_files(directory)
        return SHORT
    time = np.linspace(0, 100e-6, 101)
    write_wrdata(directory / "iq.dat", "time", time,
                 [("isupply", np.full_like(time, 1.03e-3)), ("iload", np.full_like(time, 1e-3))])
    return ["--from", "1e-05", "--to", "9e-05"]


def garble(path, mode):
    lines = path.read_text().splitlines()
    if mode == "text":
        fields = lines[5].split()
        fields[1] = "1.2e-3x"
        lines[5] = " ".join(fields)
    elif mode == "short":
        lines[-1] = " ".join(lines[-1].split()[:-1])
    elif mode == "few":
        lines = lines[:4]
    elif mode == "noheader":
        lines = lines[1:]
    path.write_text("\n".join(lines) + "\n")


KINDS = ["loop", "psrr", "step", "startup", "iq", "power_up", "line_step", "limit"]


@pytest.mark.parametrize("kind", KINDS)
def test_cli_valid_input(tmp_path, kind):
    options = write_valid(kind, tmp_path)
    code, figures, stderr = run_cli(kind, tmp_path, *options)
    print(f"{kind}: valid input, exit {code}, {len(figures)} figures")
    assert code == 0, stderr
    assert figures


@pytest.mark.parametrize("kind", KINDS)
def test_cli_missing_file(tmp_path, kind):
    options = write_valid(kind, tmp_path)
    for path in tmp_path.glob("*.dat"):
        path.unlink()
    code, figures, stderr = run_cli(kind, tmp_path, *options)
    print(f"{kind}: no input files, exit {code}, {len(figures)} figures")
    assert code != 0
    assert not figures
    assert "missing" in stderr


@pytest.mark.parametrize("kind", ["loop", "startup", "line_step"])
def test_cli_one_load_missing(tmp_path, kind):
    options = write_valid(kind, tmp_path)
    for path in tmp_path.glob("*heavy*.dat"):
        path.unlink()
    code, figures, stderr = run_cli(kind, tmp_path, *options)
    print(f"{kind}: heavy-load files missing, exit {code}, {len(figures)} figures (the others only)")
    assert code != 0
    assert not any("heavy" in name for name, _ in figures)
    # loop: four figures for each of light, none and light_cload; startup: light only
    expected = {"loop": (12,), "startup": (4, 5), "line_step": (2,)}[kind]
    assert len(figures) in expected
    assert "line_step_mv" not in dict(figures)


@pytest.mark.parametrize("mode", ["text", "short", "few", "noheader"])
@pytest.mark.parametrize("kind", KINDS)
def test_cli_garbled_file(tmp_path, kind, mode):
    options = write_valid(kind, tmp_path)
    for path in tmp_path.glob("*.dat"):
        garble(path, mode)
    code, figures, stderr = run_cli(kind, tmp_path, *options)
    reason = stderr.strip().splitlines()[-2] if stderr.count("\n") > 1 else stderr.strip()
    print(f"{kind}: garbled ({mode}), exit {code}, {len(figures)} figures, {reason}")
    assert code != 0
    assert not figures


def test_cli_real_vector_where_complex_expected(tmp_path):
    freq = np.logspace(2, 8, 61)
    write_wrdata(tmp_path / "psrr.dat", "frequency", freq,
                 [("v(out)", np.full_like(freq, 1e-3)), ("v(vin)", np.ones_like(freq))])
    code, figures, stderr = run_cli("psrr", tmp_path)
    print(f"psrr file with real vectors: exit {code}, {len(figures)} figures")
    assert code != 0 and not figures
    assert "complex" in stderr


def test_read_wrdata_ngspice_complex(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = tmp_path / "rc.cir"
    deck.write_text("RC low-pass for the wrdata reader\n"
                    "V1 in 0 dc 0 ac 1\nR1 in a 1k\nC1 a 0 1n\n"
                    ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
                    "ac dec 10 1k 1meg\nwrdata rc.dat v(a) i(v1)\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    table = measure.read_wrdata(tmp_path / "rc.dat", "frequency")
    s = 2j * np.pi * table.scale
    expected_v = 1 / (1 + s * 1e-6)
    expected_i = -s * 1e-9 * expected_v
    error_v = np.max(np.abs(table.vector("v(a)", True) - expected_v))
    error_i = np.max(np.abs(table.vector("i(v1)", True) / expected_i - 1))
    print(f"ngspice RC file read back: {len(table.scale)} points, |v(a)| error {error_v:.1e}, "
          f"i(v1) relative error {error_i:.1e} (limits 1e-6)")
    assert error_v < 1e-6 and error_i < 1e-6


@pytest.mark.parametrize("vds", [0.45, -0.45])
def test_headroom_swapped_device(tmp_path, vds):
    # an extracted device with source and drain swapped shows a negative vds
    devices = ordered_table(60.0, False)
    devices["m.xdut.xea.x6.msky130"] = mos(vds, 0.42, 1.2)
    for load in measure.LOADS:
        write_show(tmp_path / f"headroom_{load}.txt", devices)
    code, figures, stderr = run_cli("headroom", tmp_path)
    values = figure_map(figures)
    print(f"headroom with a device at vds {vds} V, vdsat 0.42 V: {values.get('headroom_mv')} mV "
          "(expected 30)")
    assert code == 0, stderr
    assert abs(values["headroom_mv"] - 30.0) < 1e-3
    assert "worst device xea.6" in stderr


# supply dips

DIP_EDGES = ["100n", "1u"]


def dips_file(path, bumps, start=None, end=1.8):
    """Dip record at 1.8 V with bumps as (time, peak) points, ending at end.

    start, as (time, value) points, replaces the output before 10 us.
    """
    time = np.linspace(0, 100e-6, 4001)
    points = list(start or [(0.0, 1.8)]) + [(10e-6, 1.8)]
    for when, peak in bumps:
        points += [(when - 1e-6, 1.8), (when, peak), (when + 2e-6, 1.8)]
    points += [(90e-6, 1.8), (94e-6, end)]
    time = np.union1d(time, [when for when, _ in points])
    v_vin = ramp(time, [(0.0, 3.3), (20e-6, 3.3), (21e-6, 1.5), (41e-6, 1.5), (42e-6, 3.3)])
    write_wrdata(path, "time", time, [("v(out)", ramp(time, points)), ("v(vin)", v_vin)])


def dips_cases(directory, records=None):
    """Ramp files at 1.85 V and one dip file a case, records as {case: bumps}."""
    options = power_up_cases(directory, {})
    for edge in DIP_EDGES:
        for load in measure.LOADS:
            case = f"{edge}_{load}"
            dips_file(directory / f"power_up_dips_{case}.dat", (records or {}).get(case, []))
    return options + ["--dips", *DIP_EDGES]


def test_brownout_known_peaks(tmp_path):
    records = {"100n_light": [(45e-6, 1.93)], "100n_heavy": [(50e-6, 1.86)],
               "1u_light": [(30e-6, 1.88), (60e-6, 1.90)], "1u_heavy": []}
    options = dips_cases(tmp_path, records)
    code, figures, stderr = run_cli("power_up", tmp_path, *options)
    values = figure_map(figures)
    print(f"dip peaks {records}: measured "
          f"{ {name: value for name, value in values.items() if 'brownout' in name} }")
    assert code == 0, stderr
    expected = {"100n_light": 1.93, "100n_heavy": 1.86, "1u_light": 1.90, "1u_heavy": 1.8}
    for case, peak in expected.items():
        assert abs(values[f"brownout_{case}_v"] - peak) < 1e-6
    assert abs(values["brownout_peak_v"] - 1.93) < 1e-6
    assert abs(values["power_up_peak_v"] - 1.85) < 1e-6
    assert "highest dip peak in case 100n_light" in stderr
    assert "dips 100n_light: peak at 45.00 us, supply 3.300 V" in stderr


@pytest.mark.parametrize("first, second", [(1.95, 1.91), (1.91, 1.95)])
def test_brownout_worst_case(tmp_path, first, second):
    options = dips_cases(tmp_path, {"100n_heavy": [(50e-6, first)], "1u_light": [(50e-6, second)]})
    code, figures, stderr = run_cli("power_up", tmp_path, *options)
    values = figure_map(figures)
    worst = "100n_heavy" if first > second else "1u_light"
    print(f"dip peaks {first} V (100n_heavy) and {second} V (1u_light): worst "
          f"{values.get('brownout_peak_v')} V, expected {max(first, second)} V in {worst}")
    assert code == 0, stderr
    assert abs(values["brownout_peak_v"] - max(first, second)) < 1e-6
    assert f"highest dip peak in case {worst}" in stderr


def test_brownout_ignores_rise_before_settling(tmp_path):
    # the output rises from 0 V with a 2.1 V overshoot, then settles before the dips
    start = [(0.0, 0.0), (2e-6, 2.1), (4e-6, 1.8)]
    options = dips_cases(tmp_path)
    dips_file(tmp_path / "power_up_dips_1u_heavy.dat", [(50e-6, 1.87)], start=start)
    code, figures, stderr = run_cli("power_up", tmp_path, *options)
    values = figure_map(figures)
    print(f"dips with a 2.1 V rise before settling and a 1.87 V bump after it: "
          f"{values.get('brownout_1u_heavy_v')} V (expected 1.87)")
    assert code == 0, stderr
    assert abs(values["brownout_1u_heavy_v"] - 1.87) < 1e-6


@pytest.mark.parametrize("end, start, message", [
    (0.3, None, "not within 2% of 1.8 V"),
    (1.8, [(0.0, 0.0), (10e-6, 0.0)], "not within 2% of 1.8 V"),
])
def test_brownout_unsettled(tmp_path, end, start, message):
    options = dips_cases(tmp_path)
    path = tmp_path / "power_up_dips_100n_light.dat"
    dips_file(path, [], start=start, end=end)
    if start:
        # the output stays at 0 V to the end
        table = measure.read_wrdata(path, "time")
        write_wrdata(path, "time", table.scale, [("v(out)", np.zeros_like(table.scale)),
                                                 ("v(vin)", table.vector("v(vin)", False))])
    code, figures, stderr = run_cli("power_up", tmp_path, *options)
    values = figure_map(figures)
    print(f"dips with the 100n_light output ending at {end} V, start {start}: exit {code}, "
          f"brownout peak printed {'brownout_peak_v' in values}")
    assert code != 0
    assert "brownout_100n_light_v" not in values and "brownout_peak_v" not in values
    assert "dips 100n_light" in stderr and message in stderr
    assert "power_up_peak_v" in values


def test_first_settled_never():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(measure.MeasureError, match="never stays within"):
        measure.first_settled(time, np.where(time < 9.5e-6, 0.0, 1.8))


@pytest.mark.parametrize("mode", ["missing", "text", "short", "noheader"])
def test_brownout_bad_file(tmp_path, mode):
    options = dips_cases(tmp_path)
    path = tmp_path / "power_up_dips_1u_light.dat"
    if mode == "missing":
        path.unlink()
    else:
        garble(path, mode)
    code, figures, stderr = run_cli("power_up", tmp_path, *options)
    values = figure_map(figures)
    print(f"dips with the 1u_light file {mode}: exit {code}, printed "
          f"{sorted(name for name in values if 'brownout' in name)}")
    assert code != 0
    assert "brownout_1u_light_v" not in values and "brownout_peak_v" not in values
    assert "dips 1u_light" in stderr


# undervoltage lockout

def lockout_file(path, falling, rising, vdd=3.3, flag_name="v(xdut.xbias.uvlo)", glitch=None,
                 supply=None):
    """Supply from vdd to 1.8 V and back, with the flag at the supply while asserted.

    supply, as (time, value) points, replaces the ramp; glitch, as (start, stop), asserts the
    flag once more.
    """
    time = np.arange(0, 1.6e-3 + 1e-12, 0.2e-6)
    points = supply or [(0.0, vdd), (20e-6, vdd), (770e-6, 1.8), (790e-6, 1.8), (1540e-6, vdd)]
    v_vin = ramp(time, points)
    lowest = time[np.argmin(v_vin)]
    asserted = np.where(time <= lowest, v_vin < falling, v_vin < rising)
    if glitch:
        asserted |= (time >= glitch[0]) & (time <= glitch[1])
    v_flag = np.where(asserted, v_vin, 0.1)
    write_wrdata(path, "time", time, [("v(vin)", v_vin), (flag_name, v_flag),
                                      ("v(out)", np.where(asserted, 0.0, 1.8))])


def lockout_figures(figures):
    assert [name for name, _ in figures] == ["uvlo_falling_v", "uvlo_rising_v",
                                             "uvlo_hysteresis_mv"]
    return dict(figures)


@pytest.mark.parametrize("falling, rising", [(2.25, 2.40), (2.40, 2.25)])
def test_lockout_known_trips(tmp_path, falling, rising):
    lockout_file(tmp_path / "lockout.dat", falling, rising)
    code, figures, stderr = run_cli("lockout", tmp_path)
    values = lockout_figures(figures)
    print(f"lockout at {falling} V falling and {rising} V rising: measured {values}")
    assert code == 0, stderr
    # the supply moves 0.4 mV a sample
    assert abs(values["uvlo_falling_v"] - falling) < 1e-3
    assert abs(values["uvlo_rising_v"] - rising) < 1e-3
    assert abs(values["uvlo_hysteresis_mv"] - 1e3 * (rising - falling)) < 2.0


@pytest.mark.parametrize("vdd, falling, rising, glitch, message", [
    (2.2, 2.25, 2.40, None, "asserted at the start"),
    (3.3, 2.25, 3.40, None, "still asserted at the end"),
    (3.3, 1.70, 1.75, None, "never asserts"),
    (3.3, 2.25, 2.40, (100e-6, 110e-6), "changes state 4 times, not twice (chatter)"),
])
def test_lockout_bad_record(tmp_path, vdd, falling, rising, glitch, message):
    lockout_file(tmp_path / "lockout.dat", falling, rising, vdd=vdd, glitch=glitch)
    code, figures, stderr = run_cli("lockout", tmp_path)
    print(f"lockout at {falling} / {rising} V from {vdd} V, glitch {glitch}: exit {code}, "
          f"{len(figures)} figures")
    assert code != 0 and not figures
    assert message in stderr


def test_lockout_asserts_on_rising_supply(tmp_path):
    # the flag asserts and releases while the supply rises
    supply = [(0.0, 3.3), (20e-6, 3.3), (100e-6, 1.8), (1500e-6, 3.3)]
    lockout_file(tmp_path / "lockout.dat", 1.0, 1.0, supply=supply,
                 glitch=(800e-6, 900e-6))
    code, figures, stderr = run_cli("lockout", tmp_path)
    print(f"lockout asserting on the rising supply: exit {code}, {len(figures)} figures")
    assert code != 0 and not figures
    assert "after the supply has stopped falling" in stderr


@pytest.mark.parametrize("mode", ["missing", "text", "short", "few", "noheader", "noflag"])
def test_lockout_bad_file(tmp_path, mode):
    path = tmp_path / "lockout.dat"
    if mode == "noflag":
        lockout_file(path, 2.25, 2.40, flag_name="v(en)")
    elif mode != "missing":
        lockout_file(path, 2.25, 2.40)
        garble(path, mode)
    code, figures, stderr = run_cli("lockout", tmp_path)
    reason = stderr.strip().splitlines()[-2] if stderr.count("\n") > 1 else stderr.strip()
    print(f"lockout file {mode}: exit {code}, {len(figures)} figures, {reason}")
    assert code != 0 and not figures
    if mode == "noflag":
        assert "no vector v(uvlo)" in stderr
    if mode == "missing":
        assert "missing" in stderr
