# saruwb bench measurements

import argparse
import io
import math
import os
import re
import sys

import numpy as np
import skrf

BOLTZMANN = 1.380649e-23
REFERENCE_TEMPERATURE = 290.0

PASSBAND = (3.0e9, 5.0e9)
STABILITY_BAND = (0.1e9, 20.0e9)

# Out of band, below the band (WLAN at 2.4 GHz) and above it (WLAN at 5.8 GHz
# and the 6 GHz band)
BELOW_BAND = (0.1e9, 2.5e9)
ABOVE_BAND = (5.8e9, 20.0e9)
BAND_TOLERANCE = 1e-3

# Settling band of a detector step, as a fraction of the step
STEP_BAND = 0.01

# An extrapolated detector level must shrink by this ratio or more from one
# reading window to the next, and is taken as it stands once both moves are
# below the floor (mV).
SETTLE_RATIO = 0.7
SETTLED_MV = 1e-3

# Slope of a bias line, and its lobes as fractions of the steepest slope
SLOPE_SPACING = 0.5e-9
LOBE_BAND = 0.01
LOBE_FLOOR = 0.1
LOBE_SWING = 0.01
SETTLED_SWING = 1e-6

# Least supply current that raising test must add (mA). The detector draws its
# replica's and its own 20 uA and eighteen times that in the load, 0.41 mA at
# tt and 0.28 mA at ss_cold on the extracted core. The bound was half the slow
# corner's current with the earlier mirror gain of 6, and is kept.
DETECTOR_LEAST_MA = 0.05

# Expected supply current with TEST low (mA)
EXPECTED_SUPPLY_MA = {
    "tt": 8.9,
    "ss_cold": 5.9,
    "ss_hot": 8.6,
    "ff_cold": 8.5,
    "ff_hot": 12.9,
}

NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")


class MeasureError(Exception):
    """Raised when a bench output cannot be measured."""


def report(message):
    print(message, file=sys.stderr, flush=True)


# Readers

def read_text(path):
    try:
        with open(path, encoding="ascii") as stream:
            text = stream.read()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if not text.strip():
        raise MeasureError(f"{path} is empty")

    # Reject a file without a final newline. ngspice ends every row with one,
    # and a file without it was cut, possibly inside a number.
    if not text.endswith("\n"):
        raise MeasureError(f"{path} does not end with a newline, so its last row is cut off")
    return text


def parse_row(line, count, where):
    tokens = line.split()
    if len(tokens) != count:
        raise MeasureError(f"{where} should have {count} columns but has {len(tokens)}")
    values = []
    for token in tokens:
        if not NUMBER.fullmatch(token):
            raise MeasureError(f"{where} holds '{token}', which is not a number")
        value = float(token)
        if not math.isfinite(value):
            raise MeasureError(f"{where} holds '{token}', which overflows")
        values.append(value)
    return values


def read_table(path, count):
    rows = []
    for number, line in enumerate(read_text(path).splitlines(), 1):
        rows.append(parse_row(line, count, f"{path} line {number}"))
    return np.array(rows)


def check_rising(values, path, what, strict):
    steps = np.diff(values)
    bad = np.nonzero(steps <= 0 if strict else steps < 0)[0]
    if bad.size:
        raise MeasureError(f"{path}: {what} does not rise after row {bad[0] + 1}")


def read_traces(path, count):
    """Read wrdata output that repeats the time column before every vector."""
    table = read_table(path, 2 * count)
    time = table[:, 0]
    for index in range(1, count):
        if not np.array_equal(table[:, 2 * index], time):
            raise MeasureError(f"{path}: time column {index + 1} differs from the first")

    # Allow repeated times because wrdata rounds to nine digits.
    check_rising(time, path, "time", strict=False)
    if time[-1] <= time[0]:
        raise MeasureError(f"{path} spans no time")
    return time, [table[:, 2 * index + 1] for index in range(count)]


def read_spectra(path, count):
    """Read wrdata output of complex vectors, the frequency before the real and imaginary part of each."""
    table = read_table(path, 3 * count)
    frequency = table[:, 0]
    for index in range(1, count):
        if not np.array_equal(table[:, 3 * index], frequency):
            raise MeasureError(f"{path}: frequency column {index + 1} differs from the first")
    check_rising(frequency, path, "frequency", strict=True)
    return frequency, [table[:, 3 * index + 1] + 1j * table[:, 3 * index + 2] for index in range(count)]


def read_touchstone(path):
    text = read_text(path)
    option = None
    frequency = []
    for number, line in enumerate(text.splitlines(), 1):
        where = f"{path} line {number}"
        content = line.split("!", 1)[0].strip()
        if not content:
            continue
        if content.startswith("#"):
            tokens = content[1:].lower().split()
            if option is not None or frequency:
                raise MeasureError(f"{where} is a second option line or comes after data")
            if tokens[:4] != ["hz", "s", "ri", "r"] or len(tokens) != 5:
                raise MeasureError(f"{where} is '{content}', expected '# Hz S RI R 50'")
            option = parse_row(tokens[4], 1, where)[0]
            continue
        if option is None:
            raise MeasureError(f"{where} holds data before the option line")
        frequency.append(parse_row(content, 9, where)[0])
    if not frequency:
        raise MeasureError(f"{path} holds no data rows")
    frequency = np.array(frequency)
    check_rising(frequency, path, "frequency", strict=True)

    # Parse the checked text rather than reading the file again.
    try:
        network = skrf.Network(io.StringIO(text), name="bench.s2p")
    except Exception as error:
        raise MeasureError(f"scikit-rf cannot read {path}: {error}") from None
    if network.nports != 2 or not np.allclose(network.f, frequency, rtol=1e-12, atol=0):
        raise MeasureError(f"scikit-rf read {path} differently from its rows")
    return network


def read_number(path):
    lines = [line for line in read_text(path).splitlines() if line.strip()]
    if len(lines) != 1:
        raise MeasureError(f"{path} must hold one number, found {len(lines)} lines")
    return parse_row(lines[0], 1, f"{path}")[0]


# Windows and bands

def band_mask(frequency, band, path):
    low, high = band
    for edge in band:
        if not np.any(np.abs(frequency - edge) <= BAND_TOLERANCE * edge):
            raise MeasureError(
                f"{path} has no point at {edge / 1e9:g} GHz, so it does not cover "
                f"{low / 1e9:g} to {high / 1e9:g} GHz")
    return (frequency >= low * (1 - BAND_TOLERANCE)) & (frequency <= high * (1 + BAND_TOLERANCE))


def check_covered(time, start, stop, path, what):
    if not stop > start:
        raise MeasureError(f"{what} window {start:g} to {stop:g} s is empty")

    # Allow the rounding of wrdata's nine digits at the window edges.
    slack = max(1e-6 * (stop - start), 1e-8 * max(abs(start), abs(stop)))
    if time[0] > start + slack or time[-1] < stop - slack:
        raise MeasureError(
            f"{path} spans {time[0]:g} to {time[-1]:g} s, which does not cover the "
            f"{what} window {start:g} to {stop:g} s")


def window_samples(time, values, start, stop):
    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, values)
    window_time = np.concatenate(([start], time[inside], [stop]))
    window_values = np.concatenate(([edges[0]], values[inside], [edges[1]]))
    return window_time, window_values


def window_mean(time, values, start, stop):
    window_time, window_values = window_samples(time, values, start, stop)
    return np.trapezoid(window_values, window_time) / (stop - start)


def tone_amplitudes(time, values, start, stop, frequencies):
    """Peak amplitudes by DFT, for a window holding whole periods of every tone."""
    duration = stop - start
    for frequency in frequencies:
        periods = duration * frequency
        if abs(periods - round(periods)) > 1e-4 or round(periods) < 1:
            raise MeasureError(
                f"window {start:g} to {stop:g} s holds {periods:.6g} periods of "
                f"{frequency:g} Hz, not a whole number")

    # Resample at least 64 points a period of the highest tone and no coarser than the data.
    inside = np.count_nonzero((time >= start) & (time <= stop))
    count = max(64 * math.ceil(duration * max(frequencies)), inside)
    grid = start + duration * np.arange(count) / count
    resampled = np.interp(grid, time, values)
    return [2 * abs(np.dot(resampled, np.exp(-2j * np.pi * frequency * (grid - start)))) / count
            for frequency in frequencies]


def decibels(value):
    return 20 * np.log10(np.abs(value))


def dbm(amplitude, load):
    return 10 * math.log10(amplitude ** 2 / (2 * load) / 1e-3)


# Supply check

def resolve_corner(name):
    corner = name or os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise MeasureError("no corner given: pass --corner or set SIGNOFF_CORNER")
    expected_supply_ma(corner)
    return corner


def expected_supply_ma(corner):
    """Take a sign-off corner's current from the table, and any other corner's from its expected_supply_ma param."""
    if corner in EXPECTED_SUPPLY_MA:
        return EXPECTED_SUPPLY_MA[corner]
    given = os.environ.get("SIGNOFF_EXPECTED_SUPPLY_MA")
    if given is None:
        raise MeasureError(f"unknown corner '{corner}', expected one of {', '.join(EXPECTED_SUPPLY_MA)} "
                           "or a corner with an expected_supply_ma param")
    try:
        expected = float(given)
    except ValueError:
        raise MeasureError(f"SIGNOFF_EXPECTED_SUPPLY_MA is '{given}', not a number") from None
    if not math.isfinite(expected) or expected <= 0:
        raise MeasureError(f"SIGNOFF_EXPECTED_SUPPLY_MA is {given}, not a positive current in mA")
    return expected


def supply_fault(current, corner):
    expected = expected_supply_ma(corner)
    measured = current * 1e3
    if measured < expected / 2:
        return f"supply current {measured:.4g} mA is below half the {expected:g} mA expected at {corner}"
    if measured > 2 * expected:
        return f"supply current {measured:.4g} mA is above twice the {expected:g} mA expected at {corner}"
    return None


def check_supply(options):
    """Return the supply figure and the reason to withhold the rest, if any."""
    if options.supply is None:
        return [], None
    corner = resolve_corner(options.corner)
    current = read_number(options.supply)
    report(f"{options.command}: supply current {current * 1e3:.4g} mA from {options.supply}, corner {corner}")
    return [("idd_ma", current * 1e3)], supply_fault(current, corner)


# Measurements

def measure_sparam(options):
    path = options.file
    network = read_touchstone(path)
    frequency = network.f
    report(f"sparam: read {len(frequency)} points from {frequency[0]:g} to {frequency[-1]:g} Hz in {path}")

    # Take the passband figures
    passband = band_mask(frequency, PASSBAND, path)
    s11 = decibels(network.s[passband, 0, 0])
    s21 = decibels(network.s[passband, 1, 0])
    s22 = decibels(network.s[passband, 1, 1])
    figures = [
        ("s21_min_db", s21.min()),
        ("s11_max_db", s11.max()),
        ("s22_max_db", s22.max()),
        ("flatness_db", s21.max() - s21.min()),
    ]

    # Hold the gain outside the band to the band's greatest
    for name, band in (("s21_below_band_db", BELOW_BAND), ("s21_above_band_db", ABOVE_BAND)):
        outside = decibels(network.s[band_mask(frequency, band, path), 1, 0])
        figures.append((name, outside.max() - s21.max()))

    # Take stability over the wide band
    wide = band_mask(frequency, STABILITY_BAND, path)
    stability = network.stability[wide]
    if np.isnan(stability).any():
        raise MeasureError(f"{path}: Rollett K is undefined at some points")

    # Withhold k_min when it is infinite. scikit-rf returns K = inf wherever
    # S12 S21 is exactly zero, and inf is not a figure the sign-off can judge.
    if np.isfinite(stability.min()):
        figures.append(("k_min", stability.min()))
    else:
        report("sparam: k_min withheld, S12 S21 is exactly zero at every point from 0.1 to 20 GHz so K is infinite")

    s = network.s[wide]
    delta = np.abs(s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0])
    figures.append(("delta_max", delta.max()))

    # Take the gate bias headroom of M2 from the operating point
    if options.headroom is not None:
        figures.append(("vb2_headroom_v", read_number(options.headroom)))
    return figures


def measure_shift(options):
    low, high = read_touchstone(options.file), read_touchstone(options.other)
    report(f"shift: read {len(low.f)} and {len(high.f)} points from {options.file} and {options.other}")
    if len(low.f) != len(high.f) or not np.allclose(low.f, high.f, rtol=1e-9, atol=0):
        raise MeasureError(f"{options.file} and {options.other} do not share their frequencies")

    # Prove the detector on in the TEST-high run
    # Two runs with the detector off give the same files and a shift of zero,
    # so the shift is printed only when raising test adds the detector's current.
    if options.supply is None:
        raise MeasureError("shift needs --supply, the TEST-low supply current, to prove the detector on")
    detector_supply = options.detector_supply or os.path.join(os.path.dirname(options.other), "supply_high.txt")
    added = (read_number(detector_supply) - read_number(options.supply)) * 1e3
    report(f"shift: raising test adds {added:.4g} mA to the supply current, from {detector_supply}")
    figures = [("detector_ma", added)]
    if added < DETECTOR_LEAST_MA:
        report(f"shift: s21_shift_db withheld, raising test adds {added:.4g} mA, under the "
               f"{DETECTOR_LEAST_MA:g} mA the detector draws, so it did not turn on")
        return figures

    # Keep the greatest move of S21 either way
    passband = band_mask(low.f, PASSBAND, options.file)
    change = decibels(high.s[passband, 1, 0]) - decibels(low.s[passband, 1, 0])
    return figures + [("s21_shift_db", np.abs(change).max())]


def measure_noise(options):
    path = options.file
    table = read_table(path, 2)
    frequency, voltage = table[:, 0], table[:, 1]
    report(f"noise: read {len(frequency)} points from {frequency[0]:g} to {frequency[-1]:g} Hz in {path}")
    check_rising(frequency, path, "frequency", strict=True)
    if options.rs <= 0:
        raise MeasureError(f"source resistance {options.rs:g} ohm must be positive")

    passband = band_mask(frequency, PASSBAND, path)
    source = 4 * BOLTZMANN * REFERENCE_TEMPERATURE * options.rs
    figure = 10 * np.log10(1 + voltage[passband] ** 2 / source)
    return [("nf_max_db", figure.max())]


def measure_stack(options):
    path = options.file
    table = read_table(path, 4)
    if len(table) != 1:
        raise MeasureError(f"{path} must hold one row, found {len(table)}")
    m1_vds, m1_vdsat, m1c_vds, m1c_vdsat = table[0]
    report(f"stack: M1 Vds {m1_vds:.4g} V, Vdsat {m1_vdsat:.4g} V; "
           f"M1c Vds {m1c_vds:.4g} V, Vdsat {m1c_vdsat:.4g} V from {path}")
    if not (m1_vdsat > 0 and m1c_vdsat > 0):
        raise MeasureError(f"{path}: a saturation voltage is not positive")

    # Keep the tighter of the two devices
    m1 = m1_vds - m1_vdsat
    m1c = m1c_vds - m1c_vdsat
    return [("m1_headroom_v", m1), ("m1c_headroom_v", m1c), ("stack_headroom_v", min(m1, m1c))]


def settled_level(time, atest, start, stop, path, index):
    """Extrapolate a level that settles as one exponential, from the means of three equal windows."""
    width = (stop - start) / 3
    means = [window_mean(time, atest, start + k * width, start + (k + 1) * width) * 1e3 for k in range(3)]
    first, second = means[1] - means[0], means[2] - means[1]
    if abs(first) <= SETTLED_MV and abs(second) <= SETTLED_MV:
        return means[2], 0.0
    ratio = second / first if first != 0 else math.inf
    if not 0 < ratio <= SETTLE_RATIO:
        raise MeasureError(
            f"{path}: level {index} moves {first:.4g} then {second:.4g} mV over its reading, so it does not "
            f"settle as one exponential")
    return means[2] + second * ratio / (1 - ratio), -width / math.log(ratio)


def measure_detector(options):
    path = options.file
    table = read_table(path, 2)
    time, atest = table[:, 0], table[:, 1]
    report(f"detector: read {len(time)} samples from {time[0]:g} to {time[-1]:g} s in {path}")
    check_rising(time, path, "time", strict=False)
    levels = options.levels
    if len(levels) < 2:
        raise MeasureError("detector needs at least two levels to form a slope")
    if options.dwell <= 0 or not 0 < options.window <= 1:
        raise MeasureError("dwell must be positive and the window a fraction in (0, 1]")

    # Read each level over the end of its dwell, as a mean or extrapolated
    values = []
    for index in range(len(levels)):
        stop = options.start + (index + 1) * options.dwell
        start = stop - options.window * options.dwell
        check_covered(time, start, stop, path, f"level {index + 1}")
        if options.extrapolate:
            value, constant = settled_level(time, atest, start, stop, path, index + 1)
            report(f"detector: level {index + 1} settles to {value:.4f} mV with a time constant of "
                   f"{constant * 1e9:.3g} ns")
        else:
            value = window_mean(time, atest, start, stop) * 1e3
        values.append(value)

    # Form slopes between adjacent levels
    slopes = []
    for index in range(len(levels) - 1):
        step = levels[index + 1] - levels[index]
        if step == 0:
            raise MeasureError(f"levels {index + 1} and {index + 2} are equal")
        slopes.append((values[index + 1] - values[index]) / step)

    figures = [(f"atest_mv_{index + 1}", value) for index, value in enumerate(values)]
    figures += [(f"slope_mv_per_db_{index + 1}", slope) for index, slope in enumerate(slopes)]
    figures.append(("slope_min_mv_per_db", min(slopes)))
    return figures


def settle_time_in(time, values, start, stop, final, band, window, path):
    """Time from start until values stay within band of final, which must come before the reading window."""
    inside = (time >= start) & (time <= stop)
    outside = inside & (np.abs(values - final) > band)
    if not np.any(outside):
        return 0.0
    last = time[outside].max()
    if last > stop - window:
        raise MeasureError(f"{path}: atest is still {band:g} mV or more away from its reading at {last:g} s, "
                           f"inside the reading window")
    return last - start


def rise_at_output(outputs, rises, target):
    """Interpolate the log of the rise linearly in output power (dBm) between the two tones around target."""
    order = np.argsort(outputs)
    outputs, rises = np.asarray(outputs)[order], np.asarray(rises)[order]
    if np.any(np.diff(outputs) <= 0):
        raise MeasureError("the output power does not rise with every tone")
    if np.any(rises <= 0):
        raise MeasureError("atest does not rise at every tone")
    if not outputs[0] <= target <= outputs[-1]:
        raise MeasureError(f"no tone put out {target:g} dBm; the outputs span {outputs[0]:.4g} to {outputs[-1]:.4g} dBm")
    return float(np.exp(np.interp(target, outputs, np.log(rises))))


def measure_enable(options):
    path = options.file
    table = read_table(path, 2)
    time, atest = table[:, 0], table[:, 1] * 1e3
    report(f"enable: read {len(time)} samples of v(atest) from {time[0]:g} to {time[-1]:g} s in {path}")
    check_rising(time, path, "time", strict=False)
    if options.band_mv <= 0 or not 0 < options.window < 1:
        raise MeasureError("the band must be positive and the window a fraction in (0, 1)")
    stop = time[-1]
    window = options.window * (stop - options.test_rise)
    check_covered(time, options.test_rise, stop, path, "settling")
    final = window_mean(time, atest, stop - window, stop)
    settle = settle_time_in(time, atest, options.test_rise, stop, final, options.band_mv, window, path)
    return [("no_tone_mv", final), ("enable_settle_us", settle * 1e6)]


def measure_production(options):
    path = options.file
    time, (atest, rfout) = read_traces(path, 2)
    report(f"production: read {len(time)} samples of v(atest) and v(rfout) from {time[0]:g} to {time[-1]:g} s in {path}")
    if options.dwell <= 0 or not 0 < options.window <= 1 or options.band_mv <= 0:
        raise MeasureError("dwell and band must be positive and the window a fraction in (0, 1]")
    window = options.window * options.dwell

    # Read atest before the first tone
    check_covered(time, options.start - window, options.start, path, "no-tone")
    baseline = window_mean(time, atest, options.start - window, options.start) * 1e3
    figures = [("no_tone_mv", baseline)]

    # Read each tone's rise and the output power that made it
    periods = math.floor(window * options.freq + 1e-6)
    if periods < 1:
        raise MeasureError(f"the window holds less than one period of {options.freq:g} Hz")
    # Settle each step into the band or a hundredth of the step, whichever is wider
    rises, outputs = [], []
    previous = baseline
    for index, level in enumerate(options.levels, 1):
        stop = options.start + index * options.dwell
        check_covered(time, stop - window, stop, path, f"tone {index}")
        reading = window_mean(time, atest, stop - window, stop) * 1e3
        band = max(options.band_mv, STEP_BAND * abs(reading - previous))
        settle = settle_time_in(time, atest * 1e3, stop - options.dwell, stop, reading, band, window, path)
        previous = reading
        amplitude = tone_amplitudes(time, rfout, stop - periods / options.freq, stop, [options.freq])[0]
        output_dbm = 10 * math.log10(amplitude ** 2 / (2 * options.rl) / 1e-3)
        rise = reading - baseline
        report(f"production: {level:g} dBm gives a rise of {rise:.4g} mV for {output_dbm:.4g} dBm out")
        rises.append(rise)
        outputs.append(output_dbm)
        figures += [
            (f"atest_mv_{index}", reading),
            (f"rise_mv_{index}", rise),
            (f"tone_settle_ns_{index}", settle * 1e9),
            (f"output_dbm_{index}", output_dbm),
            (f"gain_db_{index}", output_dbm - level),
        ]

    # Read the rise of a part at the floor gain off the rise against output power
    target = options.test_dbm + options.floor_db
    figures.append(("floor_rise_mv", rise_at_output(outputs, rises, target)))
    return figures


def ringdown_ratio(time, values, start, stop, node):
    fifth = (stop - start) / 5
    settled = window_mean(time, values, stop - fifth, stop)
    early = window_samples(time, values, start, start + fifth)[1]
    late = window_samples(time, values, stop - fifth, stop)[1]
    early_peak = np.abs(early - settled).max()
    late_peak = np.abs(late - settled).max()
    if early_peak == 0:
        raise MeasureError(f"{node} does not move in the first fifth after the pulse")
    return late_peak / early_peak


def measure_main(options):
    path = options.file
    nodes = ["v(rfout)", "v(x1.g2)", "v(x1.s2)"]
    time, traces = read_traces(path, len(nodes))
    report(f"main: read {len(time)} samples of {', '.join(nodes)} from {time[0]:g} to {time[-1]:g} s in {path}")

    # Measure ring-down after the pulse
    check_covered(time, options.pulse_from, options.pulse_to, path, "pulse")
    ratios = [ringdown_ratio(time, trace, options.pulse_from, options.pulse_to, node)
              for node, trace in zip(nodes, traces)]
    for node, ratio in zip(nodes, ratios):
        report(f"main: {node} ring-down ratio {ratio:.4g}")
    figures = [("ringdown_ratio_max", max(ratios))]

    # Measure gain over whole periods ending at tone-to
    check_covered(time, options.tone_from, options.tone_to, path, "tone")
    periods = math.floor((options.tone_to - options.tone_from) * options.freq + 1e-6)
    if periods < 1:
        raise MeasureError(f"tone window holds less than one period of {options.freq:g} Hz")
    start = options.tone_to - periods / options.freq
    amplitude = tone_amplitudes(time, traces[0], start, options.tone_to, [options.freq])[0]
    report(f"main: v(rfout) amplitude {amplitude:.4g} V over {periods} periods from {start:g} s")
    gain = 4 * options.rs * amplitude ** 2 / (options.rl * options.source_peak ** 2)

    if max(ratios) <= options.ring_ratio:
        figures.append(("gain_db", 10 * math.log10(gain)))
    else:
        report(f"main: gain_db withheld, a node still rings (ratio {max(ratios):.4g} above {options.ring_ratio:g})")
    return figures


def measure_iip3(options):
    path = options.file
    time, (rfout,) = read_traces(path, 1)
    report(f"iip3: read {len(time)} samples from {time[0]:g} to {time[-1]:g} s in {path}")
    f1, f2 = options.f1, options.f2
    if not 0 < 2 * f1 - f2 < f1 < f2:
        raise MeasureError(f"tones {f1:g} and {f2:g} Hz must satisfy 0 < 2 f1 - f2 < f1 < f2")

    check_covered(time, options.start, options.stop, path, "two-tone")

    # Convert tone amplitudes to dBm into RL
    tones = [f1, f2, 2 * f1 - f2, 2 * f2 - f1]
    amplitudes = tone_amplitudes(time, rfout, options.start, options.stop, tones)
    power = [dbm(amplitude, options.rl) for amplitude in amplitudes]
    fundamental = (power[0] + power[1]) / 2
    intermod = (power[2] + power[3]) / 2
    return [
        ("pout_f1_dbm", power[0]),
        ("pout_f2_dbm", power[1]),
        ("pim3_lower_dbm", power[2]),
        ("pim3_upper_dbm", power[3]),
        ("iip3_lower_dbm", options.pin_dbm + (power[0] - power[2]) / 2),
        ("iip3_upper_dbm", options.pin_dbm + (power[1] - power[3]) / 2),
        ("iip3_dbm", options.pin_dbm + (fundamental - intermod) / 2),
    ]


def settle_time(time, current, settled, band):
    """Return the last time the current lies outside the band, or None if it ends outside."""
    limit = band * abs(settled)
    outside = np.nonzero(np.abs(current - settled) > limit)[0]
    if outside.size == 0:
        raise MeasureError("supply current never leaves the settling band, so the run shows no start-up")
    last = outside[-1]
    if last == len(time) - 1:
        return None

    # Interpolate to the band edge it crosses on the way in
    edge = settled + limit if current[last] > settled else settled - limit
    fraction = (edge - current[last]) / (current[last + 1] - current[last])
    return time[last] + fraction * (time[last + 1] - time[last])


def measure_startup(options):
    path = options.file
    time, (supply, kick) = read_traces(path, 2)
    report(f"startup: read {len(time)} samples from {time[0]:g} to {time[-1]:g} s in {path}")
    corner = resolve_corner(options.corner)
    if not time[0] <= options.ramp_end < time[-1]:
        raise MeasureError(f"ramp end {options.ramp_end:g} s lies outside the run")
    if not 0 < options.band < 1:
        raise MeasureError(f"settling band {options.band:g} must be a fraction in (0, 1)")
    if not options.kick_max > 0:
        raise MeasureError(f"start-up gate limit {options.kick_max:g} V must be positive")

    # Take the settled current and the start-up gate over the last tenth of the run
    duration = time[-1] - time[0]
    tenth = time[-1] - duration / 10
    settled = window_mean(time, supply, tenth, time[-1])
    kick_end = window_samples(time, kick, tenth, time[-1])[1].max()
    report(f"startup: settled supply current {settled * 1e3:.4g} mA, start-up gate at most "
           f"{kick_end:.4g} V at the end, corner {corner}")
    figures = [("idd_ma", settled * 1e3), ("kick_v", kick_end)]

    # Withhold settling while the start-up device still conducts
    exit_time = settle_time(time, supply, settled, options.band)
    if kick_end > options.kick_max:
        report(f"startup: settle_us withheld, start-up gate {kick_end:.4g} V is above "
               f"{options.kick_max:g} V at the end, so the start-up device still conducts")
    elif exit_time is None:
        report("startup: settle_us withheld, supply current is still outside the band at the end of the run")
    else:
        figures.append(("settle_us", (exit_time - options.ramp_end) * 1e6))
    return figures, supply_fault(settled, corner)


def measure_powerdown(options):
    path = options.file
    time, (supply, atest) = read_traces(path, 2)
    report(f"powerdown: read {len(time)} samples of the supply current and v(atest) "
           f"from {time[0]:g} to {time[-1]:g} s in {path}")
    corner = resolve_corner(options.corner)
    falls, rises = sorted(options.falls), sorted(options.rises)
    if len(falls) != len(rises) or len(rises) < 2:
        raise MeasureError("give as many en falls as rises, two or more of each")
    edges = [edge for pair in zip(falls, rises) for edge in pair] + [time[-1]]
    if any(later <= earlier for earlier, later in zip(edges, edges[1:])):
        raise MeasureError("en must fall and rise in turn, every edge inside the run")
    if not 0 < options.band < 1:
        raise MeasureError(f"settling band {options.band:g} must be a fraction in (0, 1)")
    if not options.test_to > options.test_from:
        raise MeasureError("the TEST window is empty")

    # Read power-down late in each sleep, after the bypass capacitors have
    # given back their charge, and again while TEST is high
    sleeps = [(rise - options.window, rise) for rise in rises]
    sleeps.append((options.test_to - options.window, options.test_to))
    asleep = []
    for start, stop in sleeps:
        if not any(fall <= start and stop <= rise for fall, rise in zip(falls, rises)):
            raise MeasureError(f"power-down window {start:g} to {stop:g} s is not inside a sleep")
        check_covered(time, start, stop, path, "power-down")
        current = window_mean(time, supply, start, stop)
        report(f"powerdown: {current * 1e6:.4g} uA from {start:g} to {stop:g} s")
        if current < 0:
            raise MeasureError(f"the supply still returns charge from {start:g} to {stop:g} s, "
                               "so the power-down current is not settled")
        asleep.append(current)
    atest_off = np.abs(window_samples(time, atest, options.test_from, options.test_to)[1]).max()

    # Time each wake until the current stays within the band of its value
    # just before en falls again
    settled, wakes = [], []
    for rise, stop in zip(rises, edges[2::2]):
        final = window_mean(time, supply, stop - options.settled, stop)

        # A slow tail can sit inside a band drawn round its own late value, so
        # the reading itself must hold still to a fifth of the band.
        drift = np.ptp(window_samples(time, supply, stop - options.settled, stop)[1])
        if drift > options.band / 5 * abs(final):
            raise MeasureError(f"the supply current after en rises at {rise:g} s still drifts by "
                               f"{drift * 1e3:.3g} mA while its final value is read")
        inside = (time >= rise) & (time <= stop)
        exit_time = settle_time(time[inside], supply[inside], final, options.band)
        report(f"powerdown: wake at {rise:g} s settles to {final * 1e3:.4g} mA")
        if exit_time is None or exit_time > stop - options.settled:
            raise MeasureError(f"the supply current after en rises at {rise:g} s is still outside "
                               f"the band when its final value is read")
        settled.append(final)
        wakes.append(exit_time - rise)

    figures = [("idd_ma", settled[0] * 1e3), ("pd_ua", max(asleep) * 1e6),
               ("pd_test_ua", asleep[-1] * 1e6), ("atest_off_mv", atest_off * 1e3),
               ("wake_us", max(wakes) * 1e6), ("settled_ratio", settled[-1] / settled[0])]
    fault = next(filter(None, (supply_fault(current, corner) for current in settled)), None)
    return figures, fault


def lobe_peaks(signal, band):
    """Split a signal into lobes of one sign beyond the band, with each lobe's sign, peak, index and sum."""
    lobes = []
    for index, value in enumerate(signal):
        sign = 1 if value > band else -1 if value < -band else 0
        if sign and (not lobes or sign != lobes[-1][0]):
            lobes.append([sign, abs(value), index, 0.0])
        elif lobes and lobes[-1][0] * value > lobes[-1][1]:
            lobes[-1][1:3] = [lobes[-1][0] * value, index]
        if lobes and sign == lobes[-1][0]:
            lobes[-1][3] += abs(value)
    return lobes


def merge_small_lobes(lobes, least):
    """Drop lobes whose sum is under least and join the neighbours of one sign that this leaves."""
    merged = []
    for lobe in lobes:
        if lobe[3] < least:
            continue
        if merged and merged[-1][0] == lobe[0]:
            merged[-1] = [lobe[0], max(merged[-1][1], lobe[1]), merged[-1][2], merged[-1][3] + lobe[3]]
        else:
            merged.append(list(lobe))
    return merged


def slope_count(start, stop):
    count = round((stop - start) / SLOPE_SPACING)
    if count < 10:
        raise MeasureError(f"window {start:g} to {stop:g} s is too short for a slope every {SLOPE_SPACING:g} s")
    return count


def ring_ratio(time, values, start, stop, node):
    """Return the greatest decay per half period of the ringing in a trace's slope, or None when fewer
    than three lobes qualify, with the counts of lobes found and qualified."""
    count = slope_count(start, stop)

    # Take lobes of the slope, not of the deviation from the final value.
    # Ringing on top of a slow settle never crosses the final value, but its
    # slope turns every half period, and for a two-pole loop the slope's
    # lobes fall by the same ratio as the overshoot does.
    grid = np.linspace(start, stop, count + 1)
    line = np.interp(grid, time, values)
    slope = np.diff(line) / np.diff(grid)
    moving = np.flatnonzero(slope)
    if moving.size == 0:
        raise MeasureError(f"{node} does not move after the kick")

    # Split off the first lobe at the slope's first turn and find the later
    # lobes with a band of their own. The first lobe can be the kick's own
    # recovery, many times steeper than a slow ring behind it, and a band set
    # by it would bury the ring.
    sign = np.sign(slope[moving[0]])
    turns = np.flatnonzero(np.sign(slope) == -sign)
    turn = turns[0] if turns.size else len(slope)
    head = np.abs(slope[:turn])
    lobes = [[sign, head.max(), int(head.argmax()), head.sum()]]
    rest = slope[turn:]

    # Take no later lobes from a line that moves less than a microvolt after
    # its first turn. It has settled, and its turns are the last printed digit.
    if np.any(rest) and np.ptp(line[turn:]) >= SETTLED_SWING:
        for later_sign, peak, index, total in lobe_peaks(rest, LOBE_BAND * np.abs(rest).max()):
            if later_sign == lobes[-1][0]:
                lobes[-1] = [later_sign, max(lobes[-1][1], peak), lobes[-1][2], lobes[-1][3] + total]
            else:
                lobes.append([later_sign, peak, turn + index, total])

    # Drop lobes that move the line by less than a hundredth of its excursion
    # after the first turn, such as the solver's wiggles on a slow settle,
    # which can make a small lobe seem to grow into the settle itself. The
    # excursion of the whole window would be the recovery's, and would drop
    # the ring's later lobes.
    lobes = merge_small_lobes(lobes, LOBE_SWING * np.ptp(line[turn:]) / np.diff(grid)[0])

    # Compare each qualified lobe with the next one of its sign, a full period
    # later, and take the square root, since a settle under the ringing adds
    # to both lobes alike. A lobe qualifies at a tenth of the largest lobe
    # after the first. Fewer than three qualified lobes cannot form a ratio,
    # whether the line settles without a turn or rings too slowly or too
    # weakly for the window, so the caller must not read that as zero.
    if len(lobes) < 2:
        return None, len(lobes), len(lobes)
    floor = LOBE_FLOOR * max(peak for _, peak, _, _ in lobes[1:])
    qualified = [number for number, (_, peak, _, _) in enumerate(lobes) if peak >= floor]
    if len(qualified) < 3:
        return None, len(lobes), len(qualified)
    ratios = [math.sqrt(lobes[number + 2][1] / lobes[number][1]) for number in qualified if number + 2 < len(lobes)]
    return max(ratios), len(lobes), len(qualified)


def measure_biaskick(options):
    path = options.file
    nodes = ["vb1", "vb1c", "pgate", "ngate"]
    time, traces = read_traces(path, len(nodes))
    report(f"biaskick: read {len(time)} samples of {', '.join(nodes)} from {time[0]:g} to {time[-1]:g} s in {path}")
    check_covered(time, options.start, options.stop, path, "settling")

    slope_count(options.start, options.stop)
    if options.floor <= 0:
        raise MeasureError(f"excursion floor {options.floor:g} V must be positive")

    # Compare the lobes of each slope after the kick. A line that moves less
    # than the floor in the window has settled with the edge, and the turns of
    # its slope are solver wiggles of microvolts, so it reads zero.
    ratios = []
    undecided = []
    for node, trace in zip(nodes, traces):
        window = window_samples(time, trace, options.start, options.stop)[1]
        excursion = window.max() - window.min()
        if excursion == 0:
            raise MeasureError(f"{node} does not move after the kick")
        if excursion < options.floor:
            report(f"biaskick: {node} moves {excursion * 1e3:.3g} mV after the edge, under the floor, ring ratio 0")
            ratios.append(0.0)
            continue
        ratio, count, qualified = ring_ratio(time, trace, options.start, options.stop, node)

        # A ring of ratio r leaves its third lobe at r of the second, so one
        # of 0.1 or more qualifies three lobes. A line short of three that
        # then holds within the floor over the second half of the window
        # rings, if at all, below that bound, and reads the bound, never 0.
        if ratio is None:
            middle = (options.start + options.stop) / 2
            late = np.ptp(window_samples(time, trace, middle, options.stop)[1])
            if late < options.floor:
                report(f"biaskick: {node} moves {excursion * 1e3:.3g} mV after the edge and its slope has {count} "
                       f"lobes, {qualified} qualify, then it holds within {late * 1e3:.3g} mV over the second half "
                       f"of the window, so its ring ratio is under {LOBE_FLOOR:g}")
                ratios.append(LOBE_FLOOR)
                continue
            report(f"biaskick: {node} moves {excursion * 1e3:.3g} mV after the edge, but its slope has {count} "
                   f"lobes and {qualified} qualify, fewer than the three a ratio needs, and it still moves "
                   f"{late * 1e3:.3g} mV over the second half of the window")
            undecided.append(node)
            continue
        report(f"biaskick: {node} slope has {count} lobes, {qualified} qualify, ring ratio {ratio:.4g}")
        ratios.append(ratio)

    # Withhold the figure when any line above the floor cannot be judged
    if undecided:
        report(f"biaskick: ring_ratio_max withheld, {', '.join(undecided)} cannot be judged in the window")
        return []
    return [("ring_ratio_max", max(ratios))]


def late_swing_ratio(time, values, kick, late_from, late_to, piece, node):
    """Return a trace's late swing over its first swing after the kick, with both swings."""
    baseline = window_mean(time, values, time[0], kick)
    first = np.abs(window_samples(time, values, kick, kick + late_from)[1] - baseline).max()
    if first == 0:
        raise MeasureError(f"{node} does not move after the kick")

    # Take the late swing about a straight line through each piece of the late
    # window. The kick also moves the bias and the slow nodes, which settle
    # back without turning and would otherwise read as a late swing many
    # times the ring's. A ring slower than two periods a piece would be partly
    # taken for the line, which is why a piece is 1 ns against a ring of 3 to
    # 7 GHz.
    count = max(1, round((late_to - late_from) / piece))
    edges = kick + np.linspace(late_from, late_to, count + 1)
    late = 0.0
    for start, stop in zip(edges, edges[1:]):
        piece_time, piece_values = window_samples(time, values, start, stop)
        scaled = (piece_time - (start + stop) / 2) / (stop - start)

        # Weigh each sample by the time it stands for, so uneven steps do not tilt the line
        spans = np.diff(scaled)
        weights = np.concatenate(([spans[0]], spans[:-1] + spans[1:], [spans[-1]])) / 2
        line = np.polyval(np.polyfit(scaled, piece_values, 1, w=np.sqrt(weights)), scaled)
        late = max(late, np.abs(piece_values - line).max())
    return late / first, first, late


def measure_kick(options):
    path = options.file
    nodes = ["g2", "s2", "d1"]
    time, traces = read_traces(path, len(nodes))
    report(f"kick: read {len(time)} samples of {', '.join(nodes)} from {time[0]:g} to {time[-1]:g} s in {path}")
    if not 0 < options.late_from < options.late_to:
        raise MeasureError(f"late window {options.late_from:g} to {options.late_to:g} s after the kick "
                           "must be positive and not empty")
    if options.piece <= 0:
        raise MeasureError(f"piece {options.piece:g} s must be positive")
    if not time[0] < options.kick:
        raise MeasureError(f"kick at {options.kick:g} s leaves no operating point before it")
    check_covered(time, options.kick, options.kick + options.late_to, path, "kick")

    # Compare each node's late swing with its first
    figures = []
    for node, trace in zip(nodes, traces):
        ratio, first, late = late_swing_ratio(time, trace, options.kick, options.late_from, options.late_to,
                                              options.piece, node)
        report(f"kick: {node} first swing {first * 1e3:.4g} mV, late swing {late * 1e3:.4g} mV, ratio {ratio:.4g}")
        figures.append((f"late_ratio_{node}", ratio))
    return figures + [("late_ratio_max", max(value for _, value in figures))]


def measure_gateloop(options):
    path = options.file
    frequency, (impedance,) = read_spectra(path, 1)
    report(f"gateloop: read {len(frequency)} points from {frequency[0]:g} to {frequency[-1]:g} Hz in {path}")
    if not 0 < options.start < options.stop:
        raise MeasureError(f"band {options.start:g} to {options.stop:g} Hz is empty")

    # Take the least series resistance over the band
    inside = band_mask(frequency, (options.start, options.stop), path)
    resistance = impedance.real[inside]
    least = int(resistance.argmin())
    where = frequency[inside][least]
    report(f"gateloop: Re(Z) {resistance[least]:.4g} ohm at {where / 1e9:.4g} GHz, "
           f"{resistance.max():.4g} ohm at most")
    return [("re_z_min_ohm", resistance[least]), ("re_z_min_ghz", where / 1e9)]


def phase_crossing(frequency, impedance, name):
    """Return the first frequency where an impedance turns from inductive to capacitive."""
    reactance = impedance.imag
    if reactance[0] <= 0:
        raise MeasureError(f"coil {name} is not inductive at {frequency[0]:g} Hz")
    turns = np.flatnonzero(reactance <= 0)
    if turns.size == 0:
        raise MeasureError(f"coil {name} stays inductive up to {frequency[-1]:g} Hz, the top of the sweep")
    after = turns[0]
    before = after - 1
    fraction = reactance[before] / (reactance[before] - reactance[after])
    return frequency[before] + fraction * (frequency[after] - frequency[before])


def measure_coils(options):
    path = options.file
    names = options.names
    if len(set(names)) != len(names):
        raise MeasureError(f"coil names {' '.join(names)} repeat")
    frequency, spectra = read_spectra(path, len(names))
    report(f"coils: read {len(frequency)} points of {', '.join(names)} from {frequency[0]:g} to "
           f"{frequency[-1]:g} Hz in {path}")

    # Find each coil's self-resonance, with its impedance peak beside it
    resonances = {}
    for name, impedance in zip(names, spectra):
        resonances[name] = phase_crossing(frequency, impedance, name) / 1e9
        peak = frequency[np.abs(impedance).argmax()] / 1e9
        report(f"coils: {name} turns capacitive at {resonances[name]:.4g} GHz, impedance peak at {peak:.4g} GHz")
    least = min(resonances, key=resonances.get)
    report(f"coils: least self-resonance {resonances[least]:.4g} GHz, coil {least}")
    return [(f"srf_{name}_ghz", value) for name, value in resonances.items()] + [("srf_min_ghz", resonances[least])]


# Command line

def build_parser():
    parser = argparse.ArgumentParser(prog="python3 -m saruwb.measure", description="Measure saruwb bench outputs.")
    commands = parser.add_subparsers(dest="command", required=True)

    def command(name, measure, help_text, supply=True):
        sub = commands.add_parser(name, help=help_text)
        sub.set_defaults(measure=measure)
        sub.add_argument("file")
        if supply:
            sub.add_argument("--supply", help="file holding the supply current in A")
        else:
            sub.set_defaults(supply=None)
        sub.add_argument("--corner", help="corner name, default $SIGNOFF_CORNER")
        return sub

    sparam = command("sparam", measure_sparam, "S-parameters and stability from a wrs2p Touchstone file")
    sparam.add_argument("--headroom", help="file holding vdd less the gate bias of M2 in V")

    shift = command("shift", measure_shift, "greatest change of S21 between two Touchstone files")
    shift.add_argument("other")
    shift.add_argument("--detector-supply",
                       help="file holding the TEST-high supply current in A, default supply_high.txt beside other")

    command("stack", measure_stack, "headroom of M1 and M1c from their Vds and Vdsat")

    noise = command("noise", measure_noise, "noise figure from inoise_spectrum")
    noise.add_argument("--rs", type=float, required=True)

    detector = command("detector", measure_detector, "detector levels and slopes from v(atest)")
    detector.add_argument("--start", type=float, required=True)
    detector.add_argument("--dwell", type=float, required=True)
    detector.add_argument("--levels", type=float, nargs="+", required=True)
    detector.add_argument("--window", type=float, default=0.25)
    detector.add_argument("--extrapolate", action="store_true",
                          help="extrapolate each level from three equal windows over the reading")

    production = command("production", measure_production, "atest rise and detector constant at the test tones")
    production.add_argument("--freq", type=float, required=True)
    production.add_argument("--start", type=float, required=True, help="time the first tone starts, in s")
    production.add_argument("--band-mv", type=float, required=True, help="least settling band of atest, in mV")
    production.add_argument("--test-dbm", type=float, required=True, help="test tone, available dBm")
    production.add_argument("--floor-db", type=float, required=True, help="least gain a part must have")
    production.add_argument("--dwell", type=float, required=True)
    production.add_argument("--levels", type=float, nargs="+", required=True, help="available tone power in dBm")
    production.add_argument("--window", type=float, default=0.2)
    production.add_argument("--rl", type=float, default=50.0)

    enable = command("enable", measure_enable, "atest settling after TEST rises", supply=False)
    enable.add_argument("--test-rise", type=float, required=True, help="time TEST rises, in s")
    enable.add_argument("--band-mv", type=float, required=True, help="settling band of atest, in mV")
    enable.add_argument("--window", type=float, default=0.1, help="fraction of the run after TEST rises that gives the final level")

    main_bench = command("main", measure_main, "ring-down and transducer gain of the whole circuit")
    main_bench.add_argument("--freq", type=float, required=True)
    main_bench.add_argument("--tone-from", type=float, required=True)
    main_bench.add_argument("--tone-to", type=float, required=True)
    main_bench.add_argument("--source-peak", type=float, required=True)
    main_bench.add_argument("--rs", type=float, default=50.0)
    main_bench.add_argument("--rl", type=float, default=50.0)
    main_bench.add_argument("--pulse-from", type=float, required=True)
    main_bench.add_argument("--pulse-to", type=float, required=True)
    main_bench.add_argument("--ring-ratio", type=float, default=0.1)

    iip3 = command("iip3", measure_iip3, "two-tone IIP3")
    iip3.add_argument("--f1", type=float, required=True)
    iip3.add_argument("--f2", type=float, required=True)
    iip3.add_argument("--from", dest="start", type=float, required=True)
    iip3.add_argument("--to", dest="stop", type=float, required=True)
    iip3.add_argument("--pin-dbm", type=float, required=True)
    iip3.add_argument("--rl", type=float, default=50.0)

    startup = command("startup", measure_startup, "settled supply current and bias settling", supply=False)
    startup.add_argument("--ramp-end", type=float, required=True)
    startup.add_argument("--band", type=float, default=0.05)
    startup.add_argument("--kick-max", type=float, required=True,
                         help="highest start-up gate voltage at the end of the run, in V")

    powerdown = command("powerdown", measure_powerdown, "power-down current, wake time and settled currents", supply=False)
    powerdown.add_argument("--falls", type=float, nargs="+", required=True, help="times en falls, in s")
    powerdown.add_argument("--rises", type=float, nargs="+", required=True, help="times en rises, in s")
    powerdown.add_argument("--test-from", type=float, required=True, help="time TEST rises, in s")
    powerdown.add_argument("--test-to", type=float, required=True, help="time TEST falls, in s")
    powerdown.add_argument("--window", type=float, default=1e-6, help="power-down reading before each rise, in s")
    powerdown.add_argument("--settled", type=float, default=0.5e-6, help="settled reading before each fall, in s")
    powerdown.add_argument("--band", type=float, default=0.05)

    biaskick = command("biaskick", measure_biaskick, "ringing of the bias lines after a supply kick")
    biaskick.add_argument("--from", dest="start", type=float, required=True)
    biaskick.add_argument("--to", dest="stop", type=float, required=True)
    biaskick.add_argument("--floor", type=float, required=True, help="least excursion in V that is judged")

    kick = command("kick", measure_kick, "late ringing of the interstage after a kick at rfin")
    kick.add_argument("--kick", type=float, required=True, help="time the kick starts, in s")
    kick.add_argument("--late-from", type=float, required=True, help="start of the late window after the kick, in s")
    kick.add_argument("--late-to", type=float, required=True, help="end of the late window after the kick, in s")
    kick.add_argument("--piece", type=float, default=1e-9,
                      help="length of each piece of the late window that a straight line is fitted to, in s")

    gateloop = command("gateloop", measure_gateloop, "least series resistance of M2's gate loop")
    gateloop.add_argument("--from", dest="start", type=float, required=True)
    gateloop.add_argument("--to", dest="stop", type=float, required=True)

    coils = command("coils", measure_coils, "least self-resonance of the coils", supply=False)
    coils.add_argument("--names", nargs="+", required=True, help="coil of each impedance in the file, in order")
    return parser


def publish(figures, fault, command, kept=("idd_ma",)):
    if fault:
        withheld = [name for name, _ in figures if name not in kept]
        report(f"{command}: {', '.join(withheld)} withheld, {fault}")
        figures = [(name, value) for name, value in figures if name in kept]
    for name, value in figures:
        if not math.isfinite(value):
            raise MeasureError(f"{name} is {value}, not a finite number")
    for name, value in figures:
        print(f"{name} = {float(value):.6g}")


def main(arguments=None):
    options = build_parser().parse_args(arguments)
    try:
        # The start-up and power-down benches judge idd_ma and figures that a
        # dead bias would fake, so a dead or runaway bias withholds them all.
        if options.command in ("startup", "powerdown"):
            figures, fault = options.measure(options)
            publish(figures, fault, options.command, kept=())
        else:
            supply, fault = check_supply(options)
            publish(supply + options.measure(options), fault, options.command)
    except MeasureError as error:
        print(f"{options.command}: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
