"""Nepreg bench measurements."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

MIN_POINTS = 5
SETTLE_TAIL = 0.05
SETTLE_WINDOW = 1e-6
LOADS = ("light", "heavy")
LOOP_CASES = ("light", "heavy", "none", "light_cload", "heavy_cload")
CLOAD_CASES = ("light_cload", "heavy_cload")
FB_POLE_CASES = ("light", "heavy")
VOUT_NOMINAL = 1.8
VOUT_TOLERANCE = 0.02
POWER_UP_TAIL = 5e-6
SHOW_ROWS = ("vds", "vdsat", "vgs", "id")
SUPPLY_STEP_TOLERANCE = 0.05
DUMMY_LIMIT = 1e-3
SHORT_BAND = 0.05


class MeasureError(Exception):
    pass


# wrdata files

class Table:
    """One wrdata file: the scale column and its named vectors."""

    def __init__(self, path, scale_name, scale, vectors):
        self.path = Path(path)
        self.scale_name = scale_name
        self.scale = scale
        self.vectors = vectors

    def vector(self, name, complex_expected):
        """Vector by name, also found under a subcircuit path (v(xdut.fb_div))."""
        key = name.lower()
        if key in self.vectors:
            data = self.vectors[key]
        else:
            matches = [found for found in self.vectors if leaf_name(found) == key]
            if not matches:
                found = ", ".join(self.vectors) or "none"
                raise MeasureError(f"{self.path.name}: no vector {name} (found {found})")
            if len(matches) > 1:
                raise MeasureError(f"{self.path.name}: {name} is ambiguous ({', '.join(matches)})")
            data = self.vectors[matches[0]]
        if complex_expected and not np.iscomplexobj(data):
            raise MeasureError(f"{self.path.name}: {name} is real, a complex AC vector is expected")
        if not complex_expected and np.iscomplexobj(data):
            raise MeasureError(f"{self.path.name}: {name} is complex, a real vector is expected")
        return data


def leaf_name(name):
    """Drop the subcircuit path, so that i(v.xdut.vloop) reads as i(vloop)."""
    match = re.fullmatch(r"([vi])\((.*)\)", name)
    if not match:
        return name
    return f"{match.group(1)}({match.group(2).split('.')[-1]})"


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_lines(path):
    if not path.is_file():
        raise MeasureError(f"{path}: file is missing")
    try:
        return path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot be read ({error})") from None


def read_wrdata(path, scale_name):
    """Read a file written by wrdata with wr_singlescale and wr_vecnames set.

    ngspice writes a complex vector as two columns (real, imaginary) under the
    same name, so a name repeated in adjacent columns is read as one complex
    vector.
    """
    path = Path(path)
    lines = read_lines(path)
    lines = [line for line in lines if line.strip()]
    if not lines:
        raise MeasureError(f"{path.name}: file is empty")

    # check the header
    names = [name.lower() for name in lines[0].split()]
    if is_number(names[0]):
        raise MeasureError(f"{path.name}: no header line of vector names (wr_vecnames not set?)")
    if names[0] != scale_name:
        raise MeasureError(f"{path.name}: scale is {names[0]}, expected {scale_name}")
    if scale_name in names[1:]:
        raise MeasureError(f"{path.name}: {scale_name} appears again (wr_singlescale not set?)")

    # parse the rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path.name}: line {number} has {len(fields)} columns, "
                               f"the header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path.name}: line {number} is not numeric") from None
    data = np.array(rows, dtype=float).reshape(len(rows), len(names))
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path.name}: contains values that are not finite")
    if len(rows) < MIN_POINTS:
        raise MeasureError(f"{path.name}: {len(rows)} points, at least {MIN_POINTS} are needed")

    # check the scale
    scale = data[:, 0]
    steps = np.diff(scale)
    if scale_name == "frequency" and (scale[0] <= 0 or np.any(steps <= 0)):
        raise MeasureError(f"{path.name}: frequency is not positive and increasing")
    if scale_name == "time" and (np.any(steps < 0) or scale[-1] <= scale[0]):
        raise MeasureError(f"{path.name}: time is not increasing")

    # pair complex columns
    vectors = {}
    column = 1
    while column < len(names):
        name = names[column]
        if column + 1 < len(names) and names[column + 1] == name:
            values = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            values = data[:, column]
            column += 1
        if name in vectors:
            raise MeasureError(f"{path.name}: vector {name} appears twice")
        vectors[name] = values
    return Table(path, scale_name, scale, vectors)


# interpolation helpers

def crossings(values, level):
    """Indices k and fractions x where values crosses level between k and k+1."""
    above = values >= level
    found = []
    for k in np.nonzero(above[:-1] != above[1:])[0]:
        found.append((k, (level - values[k]) / (values[k + 1] - values[k])))
    return found


def log_point(freq, k, fraction):
    return 10 ** (math.log10(freq[k]) + fraction * math.log10(freq[k + 1] / freq[k]))


def linear_point(values, k, fraction):
    return values[k] + fraction * (values[k + 1] - values[k])


# loop gain

def tian_loop_gain(v_div_v, i_loop_v, v_div_i, i_loop_i):
    """Loop gain T(f) from the two runs of the Tian probe.

    The arguments are v(fb_div) and i(vloop) of the voltage-injection run
    (Vv, Iv with Vloop ac 1) and of the current-injection run (Vi, Ii with
    Iloop ac 1).

    Outside the probe the circuit is a two-port with ports fb_div (1) and
    fb_ea (2) to ground, taking currents i1 = y11 v1 + y12 v2 and
    i2 = y21 v1 + y22 v2. The probe sets v2 - v1 = Vloop, i1 = i(vloop) + Iloop
    and i2 = -i(vloop). With D = y11 + y12 + y21 + y22 the runs give
    Vv = -(y12 + y22)/D, Iv = (y12 y21 - y11 y22)/D, Vi = 1/D and
    Ii = -(y21 + y22)/D, so X = 2 (Iv Vi - Vv Ii) - Vv - Ii = (y12 + y21)/D.
    Tian's loop gain T = (y12 + y21)/(y11 + y22) is then X/(1 - X). This is the
    usual T = -1/(1 - 1/(2 (i1 v2 - v1 i2) + v1 + i2)) with v1 = -Vv, i1 = Iv,
    v2 = Vi and i2 = -Ii, because Iloop feeds the negative node of Vloop.

    T is positive at low frequency for negative feedback and the stability
    limit is T = -1. Without reverse transmission (y21 = 0) T is the return
    ratio y12/(y11 + y22).
    """
    x = 2 * (i_loop_v * v_div_i - v_div_v * i_loop_i) - v_div_v - i_loop_i
    return x / (1 - x)


def loop_phase_deg(gain):
    return np.degrees(np.unwrap(np.angle(gain)))


def unity_crossings(freq, gain):
    """Unity-gain crossings as (frequency in Hz, phase in deg) pairs."""
    magnitude = 20 * np.log10(np.abs(gain))
    phase = loop_phase_deg(gain)
    return [(log_point(freq, k, x), linear_point(phase, k, x))
            for k, x in crossings(magnitude, 0.0)]


def phase_margin(freq, gain):
    """Worst phase margin over all unity crossings and its frequency."""
    found = unity_crossings(freq, gain)
    if not found:
        raise MeasureError("|T| does not cross 1 within the sweep")
    crossover, phase = min(found, key=lambda item: item[1])
    return 180.0 + phase, crossover


def gain_margin(freq, gain):
    """Worst gain margin in dB where the phase of T crosses -180 deg, or None."""
    magnitude = 20 * np.log10(np.abs(gain))
    phase = loop_phase_deg(gain)
    margins = [-linear_point(magnitude, k, x) for k, x in crossings(phase, -180.0)]
    return min(margins) if margins else None


def output_pole(freq, gain):
    """Frequency where the phase of T has fallen 135 deg below its low-frequency value.

    For a two-pole loop the dominant pole gives close to -90 deg there and the
    second pole its own -45 deg, so the result is the second (output) pole.
    It reads high when the poles are less than a decade or two apart.
    """
    phase = loop_phase_deg(gain)
    target = phase[0] - 135.0
    below = np.nonzero(phase <= target)[0]
    if len(below) == 0:
        raise MeasureError("phase of T does not fall 135 deg within the sweep")
    k = below[0] - 1
    return log_point(freq, k, (target - phase[k]) / (phase[k + 1] - phase[k]))


def feedback_pole(freq, ratio):
    """Frequency where the phase of fb over out has fallen 45 deg below its low-frequency value.

    A phase lead of the cancelling capacitor comes first and is passed over.
    """
    phase = loop_phase_deg(ratio)
    target = phase[0] - 45.0
    below = np.nonzero(phase <= target)[0]
    if len(below) == 0:
        raise MeasureError("phase of fb over out does not fall 45 deg within the sweep")
    k = below[0] - 1
    return log_point(freq, k, (target - phase[k]) / (phase[k + 1] - phase[k]))


def check_feedback_sign(gain):
    start = math.degrees(np.angle(gain[0]))
    if abs(start) > 90.0:
        raise MeasureError(f"phase of T at the lowest frequency is {start:.1f} deg, "
                           "not negative feedback (probe orientation?)")


# supply rejection

def psrr_db(freq, v_out, v_vin, at_hz):
    """20 log10 |v(vin)/v(out)| interpolated in log frequency."""
    if not freq[0] <= at_hz <= freq[-1]:
        raise MeasureError(f"{at_hz:g} Hz is outside the sweep ({freq[0]:g} to {freq[-1]:g} Hz)")
    with np.errstate(divide="ignore"):
        rejection = 20 * np.log10(np.abs(v_vin)) - 20 * np.log10(np.abs(v_out))
    value = float(np.interp(math.log10(at_hz), np.log10(freq), rejection))
    if not math.isfinite(value):
        raise MeasureError(f"PSRR at {at_hz:g} Hz is not finite")
    return value


# time windows

def window_samples(time, start, stop):
    inside = (time >= start) & (time <= stop)
    if not inside.any():
        raise MeasureError(f"window {start:g} s to {stop:g} s holds no samples")
    return inside


def window_mean(time, values, start, stop):
    """Time average of the piecewise linear waveform over start to stop."""
    if not stop > start:
        raise MeasureError(f"window {start:g} s to {stop:g} s is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:g} s to {stop:g} s is outside the record "
                           f"({time[0]:g} s to {time[-1]:g} s)")
    inside = window_samples(time, start, stop)
    edge = np.interp([start, stop], time, values)
    t = np.concatenate(([start], time[inside], [stop]))
    y = np.concatenate(([edge[0]], values[inside], [edge[1]]))
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(t)) / (stop - start))


def window_min(time, values, start, stop):
    return float(values[window_samples(time, start, stop)].min())


def window_max(time, values, start, stop):
    return float(values[window_samples(time, start, stop)].max())


# load step

def check_edges(rise_start, rise_end, fall_start, fall_end):
    if not rise_start < rise_end <= fall_start < fall_end:
        raise MeasureError("load edges must be ordered rise start < rise end <= "
                           "fall start < fall end")


def settled_before(time, v_out, edge, window=SETTLE_WINDOW):
    return window_mean(time, v_out, edge - window, edge)


def undershoot(time, v_out, rise_start, fall_start, window=SETTLE_WINDOW):
    """Settled light-load output minus the minimum under heavy load, in V."""
    return (settled_before(time, v_out, rise_start, window)
            - window_min(time, v_out, rise_start, fall_start))


def overshoot(time, v_out, rise_start, fall_start, fall_end, window=SETTLE_WINDOW):
    """Maximum after the fall start minus the settled light-load output, in V."""
    if time[-1] < fall_end:
        raise MeasureError(f"record ends at {time[-1]:g} s, before the fall end {fall_end:g} s")
    return (window_max(time, v_out, fall_start, time[-1])
            - settled_before(time, v_out, rise_start, window))


def step_peak(time, v_out, rise_start):
    return window_max(time, v_out, rise_start, time[-1])


# line step

def largest_excursion(time, v_out, before, start, stop):
    """Output minus before at the sample of largest magnitude from start to stop, in V."""
    inside = window_samples(time, start, stop)
    excursion = v_out[inside] - before
    return float(excursion[np.argmax(np.abs(excursion))])


def check_supply_step(time, v_vin, before, after, step):
    """The supply must move by step, within tolerance, from before one edge to after it."""
    moved = (window_mean(time, v_vin, after, after + SETTLE_WINDOW)
             - window_mean(time, v_vin, before - SETTLE_WINDOW, before))
    if abs(moved - step) > SUPPLY_STEP_TOLERANCE:
        raise MeasureError(f"supply moves {moved:.3f} V across the edge at {before:g} s, "
                           f"{step:g} V expected")


def line_step_excursions(time, v_out, v_vin, rise_start, rise_end, fall_start, fall_end,
                         step, window=SETTLE_WINDOW):
    """Signed largest excursions after the rising and the falling supply edge, in V.

    Each is taken from the output's mean over the window before its own edge, up to the next
    edge or the end of the record.
    """
    check_edges(rise_start, rise_end, fall_start, fall_end)
    if time[-1] < fall_end + window:
        raise MeasureError(f"record ends at {time[-1]:g} s, before the fall end {fall_end:g} s "
                           "has settled")
    check_supply_step(time, v_vin, rise_start, rise_end, step)
    check_supply_step(time, v_vin, fall_start, fall_end, -step)
    rise = largest_excursion(time, v_out, settled_before(time, v_out, rise_start, window),
                             rise_start, fall_start)
    fall = largest_excursion(time, v_out, settled_before(time, v_out, fall_start, window),
                             fall_start, time[-1])
    return rise, fall


# start-up

def settled_tail(time, values, fraction=SETTLE_TAIL):
    start = time[-1] - fraction * (time[-1] - time[0])
    return window_mean(time, values, start, time[-1])


def last_rise(time, values, level):
    """Time of the last upward crossing of level."""
    rising = [(k, x) for k, x in crossings(values, level) if values[k + 1] > values[k]]
    if not rising:
        raise MeasureError(f"no upward crossing of {level:g}")
    k, x = rising[-1]
    return float(linear_point(time, k, x))


def rise_time_90(time, values, ramp_start):
    """Time from the ramp start to the last upward crossing of 90% of the settled value."""
    settled = settled_tail(time, values)
    if settled <= 0:
        raise MeasureError(f"settled value {settled:g} is not positive")
    crossing = last_rise(time, values, 0.9 * settled)
    if crossing < ramp_start:
        raise MeasureError(f"90% crossing at {crossing:g} s is before the ramp start {ramp_start:g} s")
    return crossing - ramp_start


def check_bias(time, i_bias, design):
    settled = settled_tail(time, i_bias)
    if settled < 0.5 * design:
        raise MeasureError(f"settled ibias {settled:.4g} A is below half of the design "
                           f"value {design:.4g} A, the bias is dead")


# quiescent current

def quiescent_current(time, i_supply, i_load, start, stop):
    """Time average of isupply - iload over start to stop, in A."""
    return window_mean(time, i_supply - i_load, start, stop)


# power-up

def check_settled(time, v_out, nominal=VOUT_NOMINAL, tolerance=VOUT_TOLERANCE,
                  tail=POWER_UP_TAIL):
    """Mean output over the last tail seconds, which must lie within tolerance of nominal."""
    settled = window_mean(time, v_out, time[-1] - tail, time[-1])
    if abs(settled - nominal) > tolerance * nominal:
        raise MeasureError(f"output averages {settled:.4f} V over the last {tail * 1e6:g} us, "
                           f"not within {tolerance * 100:g}% of {nominal:g} V")
    return settled


def power_up_peak(time, v_out):
    """Highest output of a settled power-up run, in V."""
    check_settled(time, v_out)
    return float(v_out.max())


def first_settled(time, v_out, nominal=VOUT_NOMINAL, tolerance=VOUT_TOLERANCE,
                  window=SETTLE_WINDOW):
    """Start of the first stretch of at least window seconds within tolerance of nominal."""
    inside = np.abs(v_out - nominal) <= tolerance * nominal
    start = None
    for k in range(len(time)):
        if not inside[k]:
            start = None
            continue
        if start is None:
            start = k
        if time[k] - time[start] >= window:
            return float(time[start])
    raise MeasureError(f"output never stays within {tolerance * 100:g}% of {nominal:g} V "
                       f"for {window * 1e6:g} us")


def brownout_peak(time, v_out):
    """Highest output after the output first settled, in a run that ends settled.

    Returns the peak and its time.
    """
    check_settled(time, v_out)
    after = time >= first_settled(time, v_out)
    k = int(np.argmax(np.where(after, v_out, -np.inf)))
    return float(v_out[k]), float(time[k])


# undervoltage lockout

def lockout_trips(time, v_vin, v_flag):
    """Supply at the lockout's assertion and at its release, in V.

    The supply falls to its minimum and rises again. The flag counts as asserted above half
    the supply, and must assert once while the supply falls and release once while it rises.
    """
    margin = v_flag - 0.5 * v_vin
    if margin[0] >= 0:
        raise MeasureError("the lockout is asserted at the start of the record")
    if margin[-1] >= 0:
        raise MeasureError("the lockout is still asserted at the end of the record")
    edges = crossings(margin, 0.0)
    if not edges:
        raise MeasureError("the lockout never asserts")
    if len(edges) != 2:
        raise MeasureError(f"the lockout changes state {len(edges)} times, not twice (chatter)")

    # the assertion must come on the falling supply, the release on the rising one
    lowest = np.nonzero(v_vin <= v_vin.min() + 1e-3)[0]
    (assert_k, assert_x), (release_k, release_x) = edges
    if assert_k + 1 > lowest[-1]:
        raise MeasureError(f"the lockout asserts at {linear_point(time, assert_k, assert_x):g} s, "
                           "after the supply has stopped falling")
    if release_k < lowest[0]:
        raise MeasureError(f"the lockout releases at {linear_point(time, release_k, release_x):g} s, "
                           "before the supply has started rising")
    return (float(linear_point(v_vin, assert_k, assert_x)),
            float(linear_point(v_vin, release_k, release_x)))


# output short

def short_response(time, current, start, band=SHORT_BAND):
    """Settled current, peak, settling time and undershoot after a short applied at start.

    The settling time runs from start to the last crossing of the edges of a band of
    +-band around the settled current. The undershoot is how far the current falls
    below its settled value after its peak, as a share of the settled value; a current
    that rings after the short's first surge shows it, a damped one does not.
    """
    if not time[0] < start < time[-1]:
        raise MeasureError(f"short start {start:g} s is outside the record "
                           f"({time[0]:g} s to {time[-1]:g} s)")
    settled = settled_tail(time, current)
    if settled <= 0:
        raise MeasureError(f"settled current {settled:g} A is not positive")
    tail_start = time[-1] - SETTLE_TAIL * (time[-1] - time[0])
    if tail_start <= start:
        raise MeasureError(f"the settling tail from {tail_start:g} s begins before the short")

    after = time >= start
    peak_index = int(np.argmax(np.where(after, current, -np.inf)))
    peak = float(current[peak_index])
    undershoot = (settled - float(current[peak_index:].min())) / settled

    if abs(current[-1] - settled) > band * settled:
        raise MeasureError(f"current ends at {current[-1]:g} A, outside {band * 100:g}% "
                           f"of its settled {settled:g} A")
    edges = []
    for level in ((1 - band) * settled, (1 + band) * settled):
        edges += [linear_point(time, k, x) for k, x in crossings(current, level)]
    edges = [edge for edge in edges if edge >= start]
    settle = max(edges) - start if edges else 0.0
    if start + settle > tail_start:
        raise MeasureError(f"current leaves {band * 100:g}% of its settled {settled:g} A at "
                           f"{start + settle:g} s, within the settling tail")
    return settled, peak, settle, undershoot


# saturation headroom

def device_key(name):
    """Block and device of a MOS name from show, m.xdut.xbias.xmsp1.ms giving xbias.msp1.

    The name may be cut short after the device, never inside it, so the model
    instance that follows (m...) must be started or the name is refused.
    """
    match = re.fullmatch(r"m\.(?:[^.]+\.)+?(x[^.]+)\.x([^.]+)\.(?:m[^.]*)?", name.lower())
    if not match:
        raise MeasureError(f"device name {name} does not read as m.<path>.<block>.<device>.m...")
    return f"{match.group(1)}.{match.group(2)}"


def read_show(path):
    """Read the table of ngspice's show command into {device name: {row: value}}.

    show prints blocks of a few device columns each, with a title line for the
    model, a row of device names, a row of model names and a row for each
    requested parameter.
    """
    path = Path(path)
    lines = read_lines(path)

    devices = {}
    block = None

    def close(block):
        missing = [row for row in SHOW_ROWS if row not in block["rows"]]
        if missing:
            raise MeasureError(f"{path.name}: no {', '.join(missing)} row for "
                               f"{', '.join(block['names'])}")
        for column, name in enumerate(block["names"]):
            devices[name] = {row: values[column] for row, values in block["rows"].items()}

    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields or fields[0].endswith(":"):
            continue
        label = fields[0].lower()

        # start a block at its device names
        if label == "device":
            if block:
                close(block)
            names = fields[1:]
            if not names:
                raise MeasureError(f"{path.name}: line {number} names no device")
            for name in names:
                if name in devices or names.count(name) > 1:
                    raise MeasureError(f"{path.name}: device {name} appears twice "
                                       "(names cut short alike?)")
            block = {"names": names, "rows": {}}
            continue

        if block is None:
            raise MeasureError(f"{path.name}: line {number} comes before any device row")
        if len(fields) != len(block["names"]) + 1:
            raise MeasureError(f"{path.name}: line {number} has {len(fields) - 1} values "
                               f"for {len(block['names'])} devices")
        if label == "model":
            continue
        if label not in SHOW_ROWS:
            raise MeasureError(f"{path.name}: line {number} is an unexpected row {fields[0]}")
        if label in block["rows"]:
            raise MeasureError(f"{path.name}: line {number} repeats the {label} row")
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise MeasureError(f"{path.name}: line {number} is not numeric") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path.name}: line {number} holds values that are not finite")
        block["rows"][label] = values

    if block is None:
        raise MeasureError(f"{path.name}: no device table")
    close(block)
    return devices


class Headroom:
    """Smallest |vds| - vdsat of one table, the device that sets it, and what was left out."""

    def __init__(self, devices, exclude, exclude_blocks=()):
        keys = {name: device_key(name) for name in devices}
        seen = set(keys.values())
        unmatched = [key for key in exclude if key not in seen]
        if unmatched:
            raise MeasureError(f"excluded {', '.join(unmatched)} match no device")
        blocks = {key.split(".", 1)[0] for key in seen}
        unmatched = [block for block in exclude_blocks if block not in blocks]
        if unmatched:
            raise MeasureError(f"excluded blocks {', '.join(unmatched)} match no device")

        def left_out(name):
            return keys[name] in exclude or keys[name].split(".", 1)[0] in exclude_blocks

        self.excluded = [name for name in devices if left_out(name)]
        self.dummies = []
        candidates = []
        for name, values in devices.items():
            if left_out(name):
                continue
            if abs(values["vds"]) < DUMMY_LIMIT and abs(values["vgs"]) < DUMMY_LIMIT:
                self.dummies.append(name)
                continue
            # An extracted device may have source and drain swapped, so ngspice reports a
            # negative vds for a device that conducts the other way; its magnitude counts
            candidates.append((abs(values["vds"]) - values["vdsat"], name))
        if not candidates:
            raise MeasureError("no device is left once exclusions and dummies are dropped")

        self.value, self.name = min(candidates)
        self.key = keys[self.name]
        self.vds = devices[self.name]["vds"]
        self.vdsat = devices[self.name]["vdsat"]
        self.count = len(devices)


# command line

def plain(value):
    return np.format_float_positional(value, precision=7, unique=False,
                                      fractional=False, trim="-")


class Report:
    """Prints figures on stdout and failures on stderr."""

    def __init__(self, kind):
        self.kind = kind
        self.failures = 0

    def note(self, text):
        print(f"measure {self.kind}: {text}", file=sys.stderr, flush=True)

    def fail(self, names, reason):
        self.failures += 1
        self.note(f"FAIL {', '.join(names)}: {reason}")

    def figures(self, names, compute, where=""):
        """Print the values of compute() under names, or fail them all."""
        try:
            values = compute()
            if len(names) == 1:
                values = (values,)
            values = [float(value) for value in values]
            for value in values:
                if not math.isfinite(value):
                    raise MeasureError("result is not finite")
        except MeasureError as error:
            self.fail([name + where for name in names], error)
            return None
        for name, value in zip(names, values):
            print(f"{name} = {plain(value)}", flush=True)
        return values


def load_table(report, directory, filename, scale_name):
    path = Path(directory) / filename
    report.note(f"reading {path}")
    return read_wrdata(path, scale_name)


def loop_data(report, directory, load):
    """Frequency and T(f) for one load from its two probe runs."""
    runs = []
    for run, offset in (("v", 1.0), ("i", 0.0)):
        table = load_table(report, directory, f"loop_{load}_{run}.dat", "frequency")
        v_div = table.vector("v(fb_div)", True)
        v_ea = table.vector("v(fb_ea)", True)
        i_loop = table.vector("i(vloop)", True)

        # catch swapped runs
        tolerance = 1e-3 + 1e-7 * (np.abs(v_div) + np.abs(v_ea))
        if np.any(np.abs(v_ea - v_div - offset) > tolerance):
            kind = "voltage" if run == "v" else "current"
            raise MeasureError(f"{table.path.name}: v(fb_ea) - v(fb_div) is not {offset:g} V, "
                               f"not a {kind}-injection run")
        runs.append((table.scale, v_div, i_loop))

    (freq, v_div_v, i_loop_v), (freq_i, v_div_i, i_loop_i) = runs
    if len(freq) != len(freq_i) or not np.allclose(freq, freq_i, rtol=1e-9, atol=0):
        raise MeasureError(f"loop_{load}: the two runs have different frequency points")
    gain = tian_loop_gain(v_div_v, i_loop_v, v_div_i, i_loop_i)
    check_feedback_sign(gain)
    return freq, gain


def print_worst(report, name, found, cases, pick, words):
    """The worst of the cases' figures by pick (max or min); it stands only when every case
    was measured."""
    missing = [case for case in cases if case not in found]
    if missing:
        report.fail([name], f"{len(missing)} of {len(cases)} cases have no figure: "
                    f"{', '.join(missing)}")
        return
    worst = pick(cases, key=found.get)
    report.note(f"{words} in case {worst}")
    report.figures([name], lambda: found[worst])


def run_loop(args, report):
    margins, crossovers = {}, {}
    for load in LOOP_CASES:
        pm, fc, gm, pole = (f"pm_{load}_deg", f"fc_{load}_hz", f"gm_{load}_db", f"pole_{load}_hz")
        try:
            freq, gain = loop_data(report, args.dir, load)
        except MeasureError as error:
            report.fail([pm, fc, gm, pole], error)
            continue

        found = unity_crossings(freq, gain)
        if len(found) > 1:
            listed = ", ".join(f"{f:.4g} Hz" for f, _ in found)
            report.note(f"{load}: {len(found)} unity crossings ({listed}), the worst margin is kept")
        values = report.figures([pm, fc], lambda: phase_margin(freq, gain))
        if values:
            margins[load] = values[0]
            crossovers[load] = values[1]

        margin = gain_margin(freq, gain)
        if margin is None:
            report.note(f"{gm} not reached: the phase of T stays above -180 deg "
                        f"up to {freq[-1]:g} Hz")
        else:
            report.figures([gm], lambda: margin)

        report.figures([pole], lambda: output_pole(freq, gain))

    print_worst(report, "pm_cload_deg", margins, CLOAD_CASES, min,
                "smallest margin with added capacitance")

    # the feedback network's own pole against the highest crossover of the specified loads
    names = ["fb_pole_hz", "fb_pole_over_fc"]
    try:
        table = load_table(report, args.dir, "loop_fb.dat", "frequency")
        ratio = table.vector("v(fb_ea)", True) / table.vector("v(out)", True)
    except MeasureError as error:
        report.fail(names, error)
        return
    if any(load not in crossovers for load in FB_POLE_CASES):
        report.fail(names, "a specified load has no crossover")
        return
    crossover = max(crossovers[load] for load in FB_POLE_CASES)
    report.figures(names, lambda: (lambda pole: (pole, pole / crossover))(
        feedback_pole(table.scale, ratio)))


def run_psrr(args, report):
    names = ["psrr_10k_db", "psrr_1m_db"]
    try:
        table = load_table(report, args.dir, "psrr.dat", "frequency")
        v_out = table.vector("v(out)", True)
        v_vin = table.vector("v(vin)", True)
    except MeasureError as error:
        report.fail(names, error)
        return
    for name, at_hz in zip(names, (1e4, 1e6)):
        report.figures([name], lambda: psrr_db(table.scale, v_out, v_vin, at_hz))


def run_step(args, report):
    names = ["undershoot_mv", "overshoot_mv", "step_peak_v"]
    try:
        check_edges(args.rise_start, args.rise_end, args.fall_start, args.fall_end)
        table = load_table(report, args.dir, "step.dat", "time")
        v_out = table.vector("v(out)", False)
    except MeasureError as error:
        report.fail(names, error)
        return
    time = table.scale
    report.figures(["undershoot_mv"], lambda: 1e3 * undershoot(
        time, v_out, args.rise_start, args.fall_start, args.settle_window))
    report.figures(["overshoot_mv"], lambda: 1e3 * overshoot(
        time, v_out, args.rise_start, args.fall_start, args.fall_end, args.settle_window))
    report.figures(["step_peak_v"], lambda: step_peak(time, v_out, args.rise_start))


def run_startup(args, report):
    for load in LOADS:
        names = ["t90_us", "bias_t90_us", "bias_vin_v", "vout_v", "startup_peak_v"]
        try:
            table = load_table(report, args.dir, f"startup_{load}.dat", "time")
            v_out = table.vector("v(out)", False)
            v_vin = table.vector("v(vin)", False)
            i_bias = table.vector("ibias", False)
        except MeasureError as error:
            report.fail([f"{name} ({load})" for name in names], error)
            continue
        time = table.scale
        where = f" ({load})"
        report.figures(["t90_us"], lambda: 1e6 * rise_time_90(time, v_out, args.ramp_start), where)

        def bias_figures():
            if args.bias_design is not None:
                check_bias(time, i_bias, args.bias_design)
            delay = rise_time_90(time, i_bias, args.ramp_start)
            return 1e6 * delay, np.interp(args.ramp_start + delay, time, v_vin)

        report.figures(["bias_t90_us", "bias_vin_v"], bias_figures, where)
        report.figures(["vout_v"], lambda: settled_tail(time, v_out), where)
        report.figures(["startup_peak_v"], lambda: v_out.max(), where)


def run_iq(args, report):
    try:
        table = load_table(report, args.dir, "iq.dat", "time")
        i_supply = table.vector("isupply", False)
        i_load = table.vector("iload", False)
    except MeasureError as error:
        report.fail(["iq_ua"], error)
        return
    report.figures(["iq_ua"], lambda: 1e6 * quiescent_current(
        table.scale, i_supply, i_load, getattr(args, "from"), args.to))


def run_power_up(args, report):
    if args.dips:
        run_brownout(args, report)

    cases = [f"{ramp}_{load}" for ramp in args.ramps for load in LOADS]
    peaks = {}
    for case in cases:
        name = f"peak_{case}_v"
        try:
            table = load_table(report, args.dir, f"power_up_{case}.dat", "time")
            v_out = table.vector("v(out)", False)
        except MeasureError as error:
            report.fail([name], f"case {case}: {error}")
            continue
        found = report.figures([name], lambda: power_up_peak(table.scale, v_out),
                               f" (case {case})")
        if found:
            peaks[case] = found[0]

    print_worst(report, "power_up_peak_v", peaks, cases, max, "highest peak")


def run_brownout(args, report):
    cases = [f"{edge}_{load}" for edge in args.dips for load in LOADS]
    peaks = {}
    for case in cases:
        name = f"brownout_{case}_v"
        try:
            table = load_table(report, args.dir, f"power_up_dips_{case}.dat", "time")
            v_out = table.vector("v(out)", False)
            v_vin = table.vector("v(vin)", False)
            peak, when = brownout_peak(table.scale, v_out)
        except MeasureError as error:
            report.fail([name], f"dips {case}: {error}")
            continue
        report.note(f"dips {case}: peak at {when * 1e6:.2f} us, supply "
                    f"{np.interp(when, table.scale, v_vin):.3f} V")
        report.figures([name], lambda: peak)
        peaks[case] = peak

    print_worst(report, "brownout_peak_v", peaks, cases, max, "highest dip peak")


def run_lockout(args, report):
    names = ["uvlo_falling_v", "uvlo_rising_v", "uvlo_hysteresis_mv"]
    try:
        table = load_table(report, args.dir, "lockout.dat", "time")
        v_vin = table.vector("v(vin)", False)
        v_flag = table.vector(args.flag, False)
    except MeasureError as error:
        report.fail(names, error)
        return

    def trips():
        falling, rising = lockout_trips(table.scale, v_vin, v_flag)
        return falling, rising, 1e3 * (rising - falling)

    report.figures(names, trips)


def run_line_step(args, report):
    found = []
    for load in LOADS:
        names = [f"rise_{load}_mv", f"fall_{load}_mv"]
        try:
            table = load_table(report, args.dir, f"line_step_{load}.dat", "time")
            v_out = table.vector("v(out)", False)
            v_vin = table.vector("v(vin)", False)
        except MeasureError as error:
            report.fail(names, error)
            continue
        values = report.figures(names, lambda: [1e3 * value for value in line_step_excursions(
            table.scale, v_out, v_vin, args.rise_start, args.rise_end, args.fall_start,
            args.fall_end, args.supply_step, args.settle_window)], f" ({load})")
        if values:
            found += values

    # the worst excursion stands only when both loads were measured
    if len(found) < 2 * len(LOADS):
        report.fail(["line_step_mv"], "a load has no excursion")
        return
    report.figures(["line_step_mv"], lambda: max(found, key=abs))


def run_limit(args, report):
    worst = {"short_peak_ma": [], "pass_peak_ma": [], "short_settle_us": [],
             "short_undershoot_pct": []}
    for load in LOADS:
        where = f" ({load})"
        names = ["short_current_ma", "short_peak_ma", "pass_peak_ma", "short_settle_us",
                 "short_undershoot_pct"]
        try:
            table = load_table(report, args.dir, f"limit_{load}.dat", "time")
            i_short = table.vector("ishort", False)
            i_pass = table.vector("ipass", False)
        except MeasureError as error:
            report.fail([name + where for name in names], error)
            continue

        def figures():
            settled, peak, settle, undershoot = short_response(table.scale, i_short,
                                                               args.short_start)
            pass_peak = window_max(table.scale, i_pass, args.short_start, table.scale[-1])
            return 1e3 * settled, 1e3 * peak, 1e3 * pass_peak, 1e6 * settle, 100 * undershoot

        found = report.figures(names, figures, where)
        if found:
            for name, value in zip(names[1:], found[1:]):
                worst[name].append(value)

    # the worst of both loads stands only when both were measured
    for name, values in worst.items():
        if len(values) < len(LOADS):
            report.fail([name], "a load has no figure")
        else:
            report.figures([name], lambda: max(values))


def run_headroom(args, report):
    exclude = [key.lower() for key in args.exclude]
    exclude_blocks = [block.lower() for block in args.exclude_block]
    found = {}
    for load in LOADS:
        name = f"headroom_{load}_mv"
        try:
            path = Path(args.dir) / f"headroom_{load}.txt"
            report.note(f"reading {path}")
            result = Headroom(read_show(path), exclude, exclude_blocks)
        except MeasureError as error:
            report.fail([name], f"{load}: {error}")
            continue
        report.note(f"{load}: worst device {result.key} ({result.name}), vds "
                    f"{result.vds * 1e3:.1f} mV, vdsat {result.vdsat * 1e3:.1f} mV; "
                    f"{result.count} devices, {len(result.excluded)} excluded, "
                    f"{len(result.dummies)} shorted dummies skipped")
        if report.figures([name], lambda: 1e3 * result.value):
            found[load] = result

    if len(found) < len(LOADS):
        report.fail(["headroom_mv"], "a load has no headroom")
        return
    worst = min(found, key=lambda load: found[load].value)
    report.note(f"smallest headroom at {worst} load, {found[worst].key}")
    report.figures(["headroom_mv"], lambda: 1e3 * found[worst].value)


def parse_args(argv):
    parser = argparse.ArgumentParser(prog="python3 -m nepreg.measure",
                                     description="Measure Nepreg bench results.")
    parser.add_argument("--dir", help="run folder with the .dat files (default $SIGNOFF_DIR)")
    kinds = parser.add_subparsers(dest="kind", required=True)

    kinds.add_parser("loop", help="phase margin, crossover, gain margin, output pole")
    kinds.add_parser("psrr", help="supply rejection at 10 kHz and 1 MHz")

    step = kinds.add_parser("step", help="load-step undershoot and overshoot")
    for edge in ("rise-start", "rise-end", "fall-start", "fall-end"):
        step.add_argument(f"--{edge}", type=float, required=True, metavar="SECONDS")
    step.add_argument("--settle-window", type=float, default=SETTLE_WINDOW, metavar="SECONDS",
                      help="averaging window before the rise start (default 1e-6)")

    line_step = kinds.add_parser("line_step", help="output excursions after supply steps, both loads")
    for edge in ("rise-start", "rise-end", "fall-start", "fall-end"):
        line_step.add_argument(f"--{edge}", type=float, required=True, metavar="SECONDS")
    line_step.add_argument("--supply-step", type=float, required=True, metavar="VOLTS",
                           help="height of the supply step, checked on v(vin)")
    line_step.add_argument("--settle-window", type=float, default=SETTLE_WINDOW,
                           metavar="SECONDS", help="averaging window before each edge "
                           "(default 1e-6)")

    startup = kinds.add_parser("startup", help="start-up t90 and bias checks")
    startup.add_argument("--ramp-start", type=float, required=True, metavar="SECONDS")
    startup.add_argument("--bias-design", type=float, metavar="AMPS")

    iq = kinds.add_parser("iq", help="quiescent current")
    iq.add_argument("--from", type=float, required=True, metavar="SECONDS")
    iq.add_argument("--to", type=float, required=True, metavar="SECONDS")

    power_up = kinds.add_parser("power_up", help="output peak over supply ramps at both loads")
    power_up.add_argument("--ramps", nargs="+", required=True, metavar="RAMP",
                          help="ramp names of the case files, power_up_RAMP_LOAD.dat")
    power_up.add_argument("--dips", nargs="+", default=[], metavar="EDGE",
                          help="edge names of the supply dip files, power_up_dips_EDGE_LOAD.dat")

    lockout = kinds.add_parser("lockout", help="supply at the lockout's trips on a slow ramp")
    lockout.add_argument("--flag", default="v(uvlo)", metavar="VECTOR",
                         help="node that is high while the lockout holds (default v(uvlo))")

    limit = kinds.add_parser("limit", help="output current after a short is applied")
    limit.add_argument("--short-start", type=float, required=True, metavar="SECONDS")

    headroom = kinds.add_parser("headroom", help="smallest |vds| - vdsat at both loads")
    headroom.add_argument("--exclude", nargs="+", default=[], metavar="BLOCK.DEVICE",
                          help="switches and start-up devices left out, such as xbias.msu")
    headroom.add_argument("--exclude-block", nargs="+", default=[], metavar="BLOCK",
                          help="blocks whose devices are all switches or logic, such as xtrim")

    # accept --dir after the kind as well
    for sub in kinds.choices.values():
        sub.add_argument("--dir", dest="sub_dir", help=argparse.SUPPRESS)

    args = parser.parse_args(argv)
    for listed in ("ramps", "dips", "exclude"):
        names = getattr(args, listed, [])
        if len(set(names)) < len(names):
            parser.error(f"--{listed} names an entry twice")
    args.dir = args.sub_dir or args.dir or os.environ.get("SIGNOFF_DIR")
    if not args.dir:
        parser.error("no run folder: set SIGNOFF_DIR or give --dir")
    return args


def main(argv=None):
    args = parse_args(sys.argv[1:] if argv is None else argv)
    report = Report(args.kind)
    runners = {"loop": run_loop, "psrr": run_psrr, "step": run_step,
               "startup": run_startup, "iq": run_iq, "power_up": run_power_up,
               "headroom": run_headroom, "lockout": run_lockout, "line_step": run_line_step,
               "limit": run_limit}
    runners[args.kind](args, report)
    if report.failures:
        report.note(f"{report.failures} item(s) failed")
        return 1
    report.note("done")
    return 0


if __name__ == "__main__":
    sys.exit(main())
