# saruwb measurement tests

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

# Put the repository root on the path so a bare `pytest` finds the package.
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from saruwb import measure  # noqa: E402

CASES = ROOT / "tests" / "cases"
SOURCE_NOISE = 4 * 1.380649e-23 * 290 * 50
FIGURE_LINE = re.compile(r"[a-z0-9_]+ = [-+]?[0-9.]+(e[-+]?[0-9]+)?")


# Helpers

def run(capsys, *arguments):
    status = measure.main([str(argument) for argument in arguments])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        assert FIGURE_LINE.fullmatch(line), f"not a figure line: {line!r}"
        name, value = line.split(" = ")
        figures[name] = float(value)
    return status, figures, captured.err


def expect_error(capsys, *arguments):
    status, figures, messages = run(capsys, *arguments)
    assert status == 2
    assert figures == {}
    lines = [line for line in messages.splitlines() if ": error: " in line]
    assert len(lines) == 1, messages
    return lines[0]


def uneven_time(stop, low_step, high_step, seed, marks=()):
    generator = np.random.default_rng(seed)
    steps = generator.uniform(low_step, high_step, int(stop / low_step) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.union1d(np.append(time[time < stop], stop), marks)


def write_traces(path, time, *traces):
    """Write columns the way wrdata does, with time before every vector."""
    with open(path, "w") as stream:
        for index, moment in enumerate(time):
            stream.write("".join(f" {moment:.8e}  {trace[index]:.8e} " for trace in traces) + "\n")
    return path


def noise_figure(voltage):
    return 10 * math.log10(1 + voltage ** 2 / SOURCE_NOISE)


# Noise of a matched 6 dB attenuator

def test_attenuator_noise_from_ngspice(tmp_path, capsys):
    shutil.copy(CASES / "atten6db_noise.sp", tmp_path)
    result = subprocess.run(["ngspice", "-b", "atten6db_noise.sp"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    status, figures, _ = run(capsys, "noise", tmp_path / "atten6db_inoise.txt", "--rs", 50)
    assert status == 0
    assert figures["nf_max_db"] == pytest.approx(20 * math.log10(2), abs=0.05)


def test_attenuator_noise_from_written_file(capsys):
    status, figures, _ = run(capsys, "noise", CASES / "atten6db_inoise.txt", "--rs", 50)
    assert status == 0
    assert figures == {"nf_max_db": pytest.approx(6.0206, abs=1e-4)}


@pytest.mark.parametrize("name", ["noise_worst_first.txt", "noise_worst_last.txt"])
def test_noise_greatest_in_band(name, capsys):
    # Rows at 2.9 and 5.1 GHz are noisier still but lie outside the band.
    status, figures, _ = run(capsys, "noise", CASES / name, "--rs", 50)
    assert status == 0
    assert figures["nf_max_db"] == pytest.approx(noise_figure(1.54994492e-09), abs=1e-4)


def test_noise_source_resistance_scales(capsys):
    status, figures, _ = run(capsys, "noise", CASES / "atten6db_inoise.txt", "--rs", 100)
    assert status == 0
    assert figures["nf_max_db"] == pytest.approx(10 * math.log10(2.5), abs=1e-4)


def test_noise_band_edge_tolerance(tmp_path, capsys):
    voltage = math.sqrt(SOURCE_NOISE)
    near = write_traces(tmp_path / "near.txt", [2.998e9, 4e9, 5.004e9], [voltage] * 3)
    status, figures, _ = run(capsys, "noise", near, "--rs", 50)
    assert status == 0
    assert figures["nf_max_db"] == pytest.approx(10 * math.log10(2), abs=1e-4)

    short = write_traces(tmp_path / "short.txt", [3.01e9, 4e9, 5e9], [voltage] * 3)
    assert "3 GHz" in expect_error(capsys, "noise", short, "--rs", 50)


# S-parameters

def rollett(s11, s21, s12, s22):
    delta = s11 * s22 - s12 * s21
    k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))
    return k, abs(delta)


def test_unilateral_two_port(capsys):
    s11, s21, s12, s22 = 0.3 - 0.4j, -2.4 + 3.2j, 0.006 + 0.008j, -0.24 + 0.32j
    k, delta = rollett(s11, s21, s12, s22)
    assert k == pytest.approx(7.951, abs=1e-3)
    status, figures, _ = run(capsys, "sparam", CASES / "unilateral.s2p")
    assert status == 0
    assert figures["s21_min_db"] == pytest.approx(20 * math.log10(4), abs=1e-4)
    assert figures["s11_max_db"] == pytest.approx(20 * math.log10(0.5), abs=1e-4)
    assert figures["s22_max_db"] == pytest.approx(20 * math.log10(0.4), abs=1e-4)
    assert figures["flatness_db"] == pytest.approx(0, abs=1e-6)
    assert figures["k_min"] == pytest.approx(k, rel=1e-4)
    assert figures["delta_max"] == pytest.approx(delta, rel=1e-4)


def test_unilateral_two_port_swapped(capsys):
    _, straight, _ = run(capsys, "sparam", CASES / "unilateral.s2p")
    status, swapped, _ = run(capsys, "sparam", CASES / "unilateral_swapped.s2p")
    assert status == 0
    assert swapped["s21_min_db"] == pytest.approx(20 * math.log10(0.01), abs=1e-4)
    assert swapped["s11_max_db"] == pytest.approx(straight["s22_max_db"], abs=1e-4)
    assert swapped["s22_max_db"] == pytest.approx(straight["s11_max_db"], abs=1e-4)
    assert swapped["k_min"] == pytest.approx(straight["k_min"], rel=1e-5)
    assert swapped["delta_max"] == pytest.approx(straight["delta_max"], rel=1e-5)


def test_exactly_unilateral_withholds_k(capsys):
    status, figures, messages = run(capsys, "sparam", CASES / "unilateral_exact.s2p")
    assert status == 0
    assert "k_min" not in figures
    assert "k_min withheld" in messages
    assert figures["delta_max"] == pytest.approx(0.2, rel=1e-5)
    assert figures["s21_min_db"] == pytest.approx(20 * math.log10(4), abs=1e-4)


def test_sparam_out_of_band(capsys):
    # Peaks just outside the two out-of-band windows must not count.
    status, figures, _ = run(capsys, "sparam", CASES / "out_of_band.s2p")
    assert status == 0
    assert figures["s21_below_band_db"] == pytest.approx(20 * math.log10(5 / 4), abs=1e-4)
    assert figures["s21_above_band_db"] == pytest.approx(20 * math.log10(3 / 4), abs=1e-4)


@pytest.mark.parametrize("name", ["worst_first.s2p", "worst_last.s2p"])
def test_sparam_worst_in_band(name, capsys):
    # Each file holds worse rows just outside both bands, which must not count.
    k, delta = rollett(0.6, 3.0, 0.02, 0.5)
    status, figures, _ = run(capsys, "sparam", CASES / name)
    assert status == 0
    assert figures["s21_min_db"] == pytest.approx(20 * math.log10(2), abs=1e-4)
    assert figures["s11_max_db"] == pytest.approx(20 * math.log10(0.5), abs=1e-4)
    assert figures["s22_max_db"] == pytest.approx(20 * math.log10(0.4), abs=1e-4)
    assert figures["flatness_db"] == pytest.approx(20 * math.log10(4 / 2), abs=1e-4)
    assert figures["k_min"] == pytest.approx(k, rel=1e-4)
    assert figures["delta_max"] == pytest.approx(delta, rel=1e-4)


# Detector

DETECTOR_START = 1e-6
DETECTOR_DWELL = 1e-6
DETECTOR_LEVELS = [-30, -28, -26, -24, -22, -20]


def write_detector(path, values_mv):
    """Write atest with a wrong value early in each dwell and a ramp over its end.

    The ramp runs from 0.6 to 1.02 of the dwell and is centred on the level's value
    at 0.875, so only the time-weighted mean over the last quarter gives that value.
    Samples are dense before the centre and sparse after it.
    """
    fractions = np.concatenate([np.arange(0, 0.6, 0.05), np.arange(0.6023, 0.875, 0.005),
                                np.arange(0.8801, 1.0, 0.03)])
    count = len(values_mv)
    positions = np.concatenate([[-1.0, -0.5]] + [index + fractions for index in range(count)] + [[count]])

    def atest(position):
        level = math.floor(position - 0.02)
        fraction = position - level
        if level < 0:
            return 0.0
        if fraction < 0.6:
            return 0.5
        return values_mv[level] * 1e-3 + 2e-3 * (fraction - 0.875) / 0.125

    time = DETECTOR_START + positions * DETECTOR_DWELL
    return write_traces(path, time, [atest(position) for position in positions])


def detector_arguments(path):
    return ["detector", path, "--start", DETECTOR_START, "--dwell", DETECTOR_DWELL,
            "--levels", *DETECTOR_LEVELS]


@pytest.mark.parametrize("values, slope_min", [
    ([100, 110, 120, 115, 125, 135], -2.5),
    ([100, 98, 110, 120, 130, 140], -1.0),
    ([100, 110, 120, 130, 140, 139], -0.5),
], ids=["falls_in_middle", "worst_first", "worst_last"])
def test_detector_slopes(values, slope_min, tmp_path, capsys):
    path = write_detector(tmp_path / "atest.txt", values)
    status, figures, _ = run(capsys, *detector_arguments(path))
    assert status == 0
    for index, value in enumerate(values):
        assert figures[f"atest_mv_{index + 1}"] == pytest.approx(value, abs=1e-4)
    for index in range(len(values) - 1):
        slope = (values[index + 1] - values[index]) / 2
        assert figures[f"slope_mv_per_db_{index + 1}"] == pytest.approx(slope, abs=1e-4)
    assert figures["slope_min_mv_per_db"] == pytest.approx(slope_min, abs=1e-4)


def test_detector_window_fraction(tmp_path, capsys):
    # Half the dwell reaches back into the 0.5 V settling part.
    path = write_detector(tmp_path / "atest.txt", [100, 110, 120, 130, 140, 150])
    status, figures, _ = run(capsys, *detector_arguments(path), "--window", 0.5)
    assert status == 0
    assert figures["atest_mv_1"] > 150


def write_settling(path, finals_mv, constant, start=5e-9, dwell=40e-9, ring=None):
    """Write atest stepping to each final value as one exponential, on a fine uneven grid."""
    time = uneven_time(start + len(finals_mv) * dwell, 5e-12, 15e-12, seed=11)
    values = np.full(time.shape, 0.15)
    level = 0.15
    for index, final in enumerate(finals_mv):
        begin = start + index * dwell
        inside = time >= begin
        elapsed = time[inside] - begin
        step = final * 1e-3 - level
        values[inside] = final * 1e-3 - step * np.exp(-elapsed / constant)
        if ring is not None and index == ring:
            values[inside] += 2e-3 * np.exp(-elapsed / (3 * constant)) * np.cos(2 * np.pi * elapsed / (0.8 * dwell))

        # Start the next level where this one stands, as atest does
        level = final * 1e-3 - step * math.exp(-dwell / constant)
    return write_traces(path, time, values)


def settling_arguments(path):
    return ["detector", path, "--start", 5e-9, "--dwell", 40e-9, "--window", 0.45, "--extrapolate",
            "--levels", *DETECTOR_LEVELS]


@pytest.mark.parametrize("finals", [[180, 196, 219, 249, 286, 329], [180, 176, 219, 249, 286, 284]],
                         ids=["rising", "falling_first_and_last"])
def test_detector_extrapolates_a_level_short_of_settled(finals, tmp_path, capsys):
    # At 4 time constants a level is still 2% of its step away, which the mean would keep.
    path = write_settling(tmp_path / "atest.txt", finals, 10e-9)
    status, figures, messages = run(capsys, *settling_arguments(path))
    assert status == 0, messages
    for index, final in enumerate(finals):
        assert figures[f"atest_mv_{index + 1}"] == pytest.approx(final, abs=2e-3)
    slopes = [(b - a) / 2 for a, b in zip(finals, finals[1:])]
    assert figures["slope_min_mv_per_db"] == pytest.approx(min(slopes), abs=2e-3)
    status, plain, _ = run(capsys, *[word for word in settling_arguments(path) if word != "--extrapolate"])
    assert status == 0
    assert abs(plain["atest_mv_1"] - finals[0]) > 0.1


def test_detector_takes_a_settled_level_as_it_stands(tmp_path, capsys):
    path = write_settling(tmp_path / "atest.txt", [180, 196, 219, 249, 286, 329], 0.5e-9)
    status, figures, _ = run(capsys, *settling_arguments(path))
    assert status == 0
    assert figures["atest_mv_6"] == pytest.approx(329, abs=1e-4)


def test_detector_refuses_a_ringing_level(tmp_path, capsys):
    path = write_settling(tmp_path / "atest.txt", [180, 196, 219, 249, 286, 329], 4e-9, ring=2)
    line = expect_error(capsys, *settling_arguments(path))
    assert "level 3" in line and "one exponential" in line


def test_detector_refuses_a_level_still_ramping(tmp_path, capsys):
    # A time constant of ten dwells moves almost as much in each reading window.
    path = write_settling(tmp_path / "atest.txt", [180, 196, 219, 249, 286, 329], 400e-9)
    line = expect_error(capsys, *settling_arguments(path))
    assert "level 1" in line and "one exponential" in line


# Ring-down and gain of the whole circuit

PULSE_FROM, PULSE_TO = 2e-9, 12e-9
TONE_FROM, TONE_TO = 14e-9, 39.9e-9
TONE_AMPLITUDE = 0.05
SOURCE_PEAK = 0.02


def ring(time, ratio):
    """Return a 1 GHz ring from the pulse whose last fifth peaks at ratio times its start."""
    elapsed = time - PULSE_FROM
    envelope = ratio ** (elapsed / (0.8 * (PULSE_TO - PULSE_FROM)))
    return np.where(elapsed >= 0, envelope * np.cos(2 * np.pi * 1e9 * elapsed), 0.0)


def write_main(path, ratios, gate_tail=0.0):
    time = uneven_time(40e-9, 2e-12, 4e-12, seed=3, marks=[PULSE_FROM])
    tone = np.where(time >= TONE_FROM,
                    TONE_AMPLITUDE * np.sin(2 * np.pi * 4e9 * time + 0.3)
                    + 0.02 * TONE_AMPLITUDE * np.sin(2 * np.pi * 1.3e9 * time), 0.0)
    rfout = 0.01 + tone + 0.1 * np.where(time < TONE_FROM, ring(time, ratios[0]), 0.0)
    elapsed = time - PULSE_FROM
    tail = np.where(elapsed >= 0, gate_tail * np.exp(-elapsed / 0.5e-9), 0.0)
    gate = 0.7 + 0.05 * ring(time, ratios[1]) + tail
    source = 0.3 + 0.02 * ring(time, ratios[2])
    return write_traces(path, time, rfout, gate, source)


def main_arguments(path):
    return ["main", path, "--freq", 4e9, "--tone-from", TONE_FROM, "--tone-to", TONE_TO,
            "--source-peak", SOURCE_PEAK, "--pulse-from", PULSE_FROM, "--pulse-to", PULSE_TO]


@pytest.mark.parametrize("ratios", [[0.05, 0.02, 0.01], [0.01, 0.02, 0.05]],
                         ids=["worst_first", "worst_last"])
def test_main_gain_of_known_sine(ratios, tmp_path, capsys):
    path = write_main(tmp_path / "main.txt", ratios)
    status, figures, _ = run(capsys, *main_arguments(path))
    assert status == 0
    assert figures["ringdown_ratio_max"] == pytest.approx(0.05, rel=0.03)

    # Transducer gain 4 Rs Vout^2 / (RL VS^2) with Rs = RL
    assert figures["gain_db"] == pytest.approx(20 * math.log10(2 * TONE_AMPLITUDE / SOURCE_PEAK), abs=0.01)


def test_main_load_resistance(tmp_path, capsys):
    path = write_main(tmp_path / "main.txt", [0.05, 0.02, 0.01])
    status, figures, _ = run(capsys, *main_arguments(path), "--rl", 100)
    assert status == 0
    assert figures["gain_db"] == pytest.approx(20 * math.log10(2 * TONE_AMPLITUDE / SOURCE_PEAK) - 3.0103, abs=0.01)


def test_main_ringdown_about_settled_value(tmp_path, capsys):
    # A fast tail doubles the gate's first deviation, which halves its ratio of
    # 0.1 to 0.05, but only when deviations are taken from the last fifth's mean.
    path = write_main(tmp_path / "main.txt", [0.01, 0.1, 0.01], gate_tail=0.05)
    status, figures, _ = run(capsys, *main_arguments(path))
    assert status == 0
    assert figures["ringdown_ratio_max"] == pytest.approx(0.05, rel=0.03)
    assert "gain_db" in figures


@pytest.mark.parametrize("ratios, expected", [([0.05, 0.02, 1.0], 1.0), ([0.05, 2.0, 0.01], 2.0)],
                         ids=["sustained", "growing"])
def test_main_ringing_withholds_gain(ratios, expected, tmp_path, capsys):
    path = write_main(tmp_path / "main.txt", ratios)
    status, figures, messages = run(capsys, *main_arguments(path))
    assert status == 0
    assert figures == {"ringdown_ratio_max": pytest.approx(expected, rel=0.03)}
    assert "gain_db withheld" in messages


# Production test tones

PRODUCTION_START, PRODUCTION_DWELL = 20e-9, 20e-9
NO_TONE = 0.15
SETTLE_CONSTANT = 1e-9
BAND_MV = 0.1
LEVELS = [-35, -30, -25]


def write_production(path, rises_mv, amplitudes, constant=SETTLE_CONSTANT):
    """Write atest settling onto each level and rfout carrying each tone's amplitude.

    atest steps 1 ns into each tone's segment, as the deck's tone ramps do,
    and settles exponentially. The 1.25 GHz tone beside the test tone fills
    whole periods of the window.
    """
    time = uneven_time(PRODUCTION_START + len(rises_mv) * PRODUCTION_DWELL, 2e-12, 4e-12, seed=5)
    atest = np.full(time.shape, NO_TONE)
    previous = NO_TONE
    for index, rise in enumerate(rises_mv):
        onset = PRODUCTION_START + index * PRODUCTION_DWELL + 1e-9
        target = NO_TONE + rise / 1e3
        after = time >= onset
        atest[after] = target + (previous - target) * np.exp(-(time[after] - onset) / constant)
        previous = target
    rfout = 0.02 * np.sin(2 * np.pi * 1.25e9 * time)
    for index, amplitude in enumerate(amplitudes):
        start = PRODUCTION_START + index * PRODUCTION_DWELL + 1e-9
        inside = (time >= start) & (time < start + PRODUCTION_DWELL)
        rfout[inside] += amplitude * np.sin(2 * np.pi * 4e9 * time[inside] + 0.4)
    return write_traces(path, time, atest, rfout)


def production_arguments(path, levels, test_dbm=-30, floor_db=9):
    return ["production", path, "--freq", 4e9, "--start", PRODUCTION_START, "--dwell", PRODUCTION_DWELL,
            "--levels", *levels, "--band-mv", BAND_MV, "--test-dbm", test_dbm, "--floor-db", floor_db]


def output_dbm(amplitude):
    return 10 * math.log10(amplitude ** 2 / 100 / 1e-3)


@pytest.mark.parametrize("rises, amplitudes", [([5.0, 20.0, 60.0], [0.02, 0.04, 0.07]),
                                               ([60.0, 20.0, 5.0], [0.07, 0.04, 0.02])],
                         ids=["rising", "falling"])
def test_production_tones(rises, amplitudes, tmp_path, capsys):
    path = write_production(tmp_path / "production.txt", rises, amplitudes)
    status, figures, _ = run(capsys, *production_arguments(path, LEVELS))
    assert status == 0
    assert figures["no_tone_mv"] == pytest.approx(NO_TONE * 1e3, abs=0.01)
    for index, (rise, amplitude, level) in enumerate(zip(rises, amplitudes, LEVELS), 1):
        step = rise - ([0.0] + rises)[index - 1]
        assert figures[f"rise_mv_{index}"] == pytest.approx(rise, abs=0.01)
        assert figures[f"output_dbm_{index}"] == pytest.approx(output_dbm(amplitude), abs=0.01)
        assert figures[f"gain_db_{index}"] == pytest.approx(output_dbm(amplitude) - level, abs=0.01)

        # An exponential step of s settles into a band b after tau ln(s/b),
        # with b the wider of 0.1 mV and a hundredth of the step
        band = max(BAND_MV, 0.01 * abs(step))
        settle = 1e-9 + SETTLE_CONSTANT * math.log(abs(step) / band)
        assert figures[f"tone_settle_ns_{index}"] == pytest.approx(settle * 1e9, abs=0.01)


def test_production_floor_rise_between_tones(tmp_path, capsys):
    # A 9 dB part at -30 dBm puts out -21 dBm, between the tones that put
    # out 20 and 40 mV peak; its rise is read on a straight line of log(rise)
    # against dBm between them.
    path = write_production(tmp_path / "production.txt", [5.0, 20.0, 60.0], [0.02, 0.04, 0.07])
    status, figures, _ = run(capsys, *production_arguments(path, LEVELS))
    assert status == 0
    low, high = output_dbm(0.02), output_dbm(0.04)
    share = (-21 - low) / (high - low)
    assert figures["floor_rise_mv"] == pytest.approx(5.0 * (20.0 / 5.0) ** share, rel=2e-3)


def test_production_floor_outside_the_tones(tmp_path, capsys):
    path = write_production(tmp_path / "production.txt", [5.0, 20.0, 60.0], [0.02, 0.04, 0.07])
    assert "no tone put out" in expect_error(capsys, *production_arguments(path, LEVELS, floor_db=30))


def test_production_falling_atest(tmp_path, capsys):
    path = write_production(tmp_path / "production.txt", [5.0, -20.0, 60.0], [0.02, 0.04, 0.07])
    assert "does not rise" in expect_error(capsys, *production_arguments(path, LEVELS))


def test_production_load_resistance(tmp_path, capsys):
    path = write_production(tmp_path / "production.txt", [5.0, 20.0, 60.0], [0.02, 0.04, 0.07])
    status, figures, _ = run(capsys, *production_arguments(path, LEVELS), "--rl", 100)
    assert status == 0
    assert figures["output_dbm_1"] == pytest.approx(output_dbm(0.02) - 3.0103, abs=0.01)


def test_production_unsettled(tmp_path, capsys):
    # With a 5 ns constant a step reaches a hundredth of itself 24 ns into its
    # 20 ns dwell, past the start of the reading window at 16 ns.
    path = write_production(tmp_path / "production.txt", [5.0, 20.0, 60.0], [0.02, 0.04, 0.07], constant=5e-9)
    assert "still" in expect_error(capsys, *production_arguments(path, LEVELS))


def test_production_cut_short(tmp_path, capsys):
    path = write_production(tmp_path / "production.txt", [5.0, 20.0, 60.0], [0.02, 0.04, 0.07])
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[: len(lines) * 3 // 4]))
    assert "does not cover" in expect_error(capsys, *production_arguments(path, LEVELS))


def test_production_garbled(tmp_path, capsys):
    path = write_production(tmp_path / "production.txt", [5.0, 20.0, 60.0], [0.02, 0.04, 0.07])
    path.write_text(path.read_text().replace("e-", "x-", 1))
    expect_error(capsys, *production_arguments(path, LEVELS))


# atest after TEST rises

def write_enable(path, constant, stop=5e-6):
    time = uneven_time(stop, 1e-9, 3e-9, seed=7)
    atest = np.where(time < 50e-9, 0.0, NO_TONE * (1 - np.exp(-(time - 50e-9) / constant)))
    return write_traces(path, time, atest)


def test_enable_settling(tmp_path, capsys):
    path = write_enable(tmp_path / "enable.txt", 200e-9)
    status, figures, _ = run(capsys, "enable", path, "--test-rise", 50e-9, "--band-mv", BAND_MV)
    assert status == 0
    assert figures["no_tone_mv"] == pytest.approx(NO_TONE * 1e3, abs=0.01)
    assert figures["enable_settle_us"] == pytest.approx(0.2 * math.log(NO_TONE * 1e3 / BAND_MV), abs=0.005)


def test_enable_unsettled(tmp_path, capsys):
    path = write_enable(tmp_path / "enable.txt", 1e-6)
    assert "still" in expect_error(capsys, "enable", path, "--test-rise", 50e-9, "--band-mv", BAND_MV)


def test_enable_garbled(tmp_path, capsys):
    path = write_enable(tmp_path / "enable.txt", 200e-9)
    path.write_text(path.read_text()[:-20])
    expect_error(capsys, "enable", path, "--test-rise", 50e-9, "--band-mv", BAND_MV)


# Supply check

def write_supply(tmp_path, current):
    path = tmp_path / "supply.txt"
    path.write_text(f"{current:.6e}\n")
    return path


@pytest.mark.parametrize("current, corner, kept", [
    (8.0e-3, "tt", True),
    (3.0e-3, "tt", False),
    (18.0e-3, "tt", False),
    (3.0e-3, "ss_cold", True),
    (2.0e-3, "ss_cold", False),
    (16.5e-3, "ff_cold", True),
    (17.5e-3, "ff_cold", False),
])
def test_supply_check_on_main(current, corner, kept, tmp_path, capsys):
    path = write_main(tmp_path / "main.txt", [0.05, 0.02, 0.01])
    supply = write_supply(tmp_path, current)
    status, figures, messages = run(capsys, *main_arguments(path), "--supply", supply, "--corner", corner)
    assert status == 0
    assert figures["idd_ma"] == pytest.approx(current * 1e3, rel=1e-6)
    assert ("gain_db" in figures) == kept
    assert ("ringdown_ratio_max" in figures) == kept
    if not kept:
        assert set(figures) == {"idd_ma"}
        assert "withheld" in messages


def test_supply_check_on_sparam(tmp_path, capsys):
    supply = write_supply(tmp_path, 1e-3)
    status, figures, _ = run(capsys, "sparam", CASES / "unilateral.s2p", "--supply", supply, "--corner", "tt")
    assert status == 0
    assert figures == {"idd_ma": pytest.approx(1.0)}


def test_supply_corner_from_environment(tmp_path, capsys, monkeypatch):
    supply = write_supply(tmp_path, 14e-3)
    monkeypatch.setenv("SIGNOFF_CORNER", "ff_hot")
    status, figures, _ = run(capsys, "noise", CASES / "atten6db_inoise.txt", "--rs", 50, "--supply", supply)
    assert status == 0
    assert set(figures) == {"idd_ma", "nf_max_db"}

    monkeypatch.setenv("SIGNOFF_CORNER", "ss_cold")
    status, figures, _ = run(capsys, "noise", CASES / "atten6db_inoise.txt", "--rs", 50, "--supply", supply)
    assert set(figures) == {"idd_ma"}


def test_supply_needs_a_corner(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    supply = write_supply(tmp_path, 8e-3)
    assert "corner" in expect_error(capsys, "noise", CASES / "atten6db_inoise.txt", "--rs", 50, "--supply", supply)
    assert "unknown corner" in expect_error(capsys, "noise", CASES / "atten6db_inoise.txt", "--rs", 50,
                                            "--supply", supply, "--corner", "typical")


def test_supply_window_of_a_crossing(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_EXPECTED_SUPPLY_MA", "12")
    arguments = ["noise", CASES / "atten6db_inoise.txt", "--rs", 50, "--corner", "ss_low_rc_hot", "--supply"]
    for current, kept in [(6.5e-3, True), (5.5e-3, False), (23e-3, True), (25e-3, False)]:
        status, figures, _ = run(capsys, *arguments, write_supply(tmp_path, current))
        assert status == 0
        assert ("nf_max_db" in figures) == kept

    # a locked corner keeps its own window whatever the environment says
    status, figures, _ = run(capsys, "noise", CASES / "atten6db_inoise.txt", "--rs", 50, "--corner", "tt",
                             "--supply", write_supply(tmp_path, 5e-3))
    assert "nf_max_db" in figures


@pytest.mark.parametrize("given", ["", "twelve", "nan", "-3", "0"])
def test_supply_window_of_a_crossing_garbled(given, tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_EXPECTED_SUPPLY_MA", given)
    expect_error(capsys, "noise", CASES / "atten6db_inoise.txt", "--rs", 50, "--corner", "ss_low_rc_hot",
                 "--supply", write_supply(tmp_path, 8e-3))


@pytest.mark.parametrize("text", ["", "8.5e-3 mA\n", "nan\n", "8.5e-3\n8.6e-3\n", "8.5e-3"],
                         ids=["empty", "unit", "nan", "two_lines", "no_newline"])
def test_supply_file_garbled(text, tmp_path, capsys):
    supply = tmp_path / "supply.txt"
    supply.write_text(text)
    expect_error(capsys, "noise", CASES / "atten6db_inoise.txt", "--rs", 50, "--supply", supply, "--corner", "tt")


# Two-tone IIP3

IIP3_TONES = (3.9e9, 4.1e9)


def write_cubic(path, linear, cubic, amplitude, upper_spur=0.0):
    f1, f2 = IIP3_TONES
    time = uneven_time(14e-9, 1e-12, 2e-12, seed=5)
    drive = amplitude * (np.cos(2 * np.pi * f1 * time) + np.cos(2 * np.pi * f2 * time))
    spur = upper_spur * np.cos(2 * np.pi * (2 * f2 - f1) * time)
    return write_traces(path, time, linear * drive - cubic * drive ** 3 + spur)


def test_iip3_of_cubic(tmp_path, capsys):
    linear, cubic, amplitude, load = 3.0, 4.0, 0.03, 50.0
    f1, f2 = IIP3_TONES
    path = write_cubic(tmp_path / "rfout.txt", linear, cubic, amplitude)

    # Tone amplitude at the intercept, as power into a matched 50 ohm input
    intercept = math.sqrt(4 * linear / (3 * cubic))
    expected = 10 * math.log10(intercept ** 2 / (2 * load) / 1e-3)
    pin = 10 * math.log10(amplitude ** 2 / (2 * load) / 1e-3)

    status, figures, _ = run(capsys, "iip3", path, "--f1", f1, "--f2", f2, "--from", 2e-9, "--to", 12e-9,
                             "--pin-dbm", pin)
    assert status == 0
    assert figures["iip3_dbm"] == pytest.approx(expected, abs=0.2)
    assert figures["iip3_lower_dbm"] == pytest.approx(expected, abs=0.2)
    assert figures["iip3_upper_dbm"] == pytest.approx(expected, abs=0.2)
    assert figures["pout_f1_dbm"] == pytest.approx(10 * math.log10((linear * amplitude) ** 2 / (2 * load) / 1e-3),
                                                   abs=0.1)

    # A window of 9.9 ns holds 38.61 periods of f1
    assert "whole number" in expect_error(capsys, "iip3", path, "--f1", f1, "--f2", f2, "--from", 2e-9,
                                          "--to", 11.9e-9, "--pin-dbm", pin)


def test_iip3_sides(tmp_path, capsys):
    # A spur equal to the cubic's own upper product, in phase with it, doubles
    # that product, so the upper side loses 3 dB and the mean 1.5 dB.
    linear, cubic, amplitude, load = 3.0, 4.0, 0.03, 50.0
    f1, f2 = IIP3_TONES
    path = write_cubic(tmp_path / "rfout.txt", linear, cubic, amplitude,
                       upper_spur=-0.75 * cubic * amplitude ** 3)
    expected = 10 * math.log10(4 * linear / (3 * cubic) / (2 * load) / 1e-3)
    pin = 10 * math.log10(amplitude ** 2 / (2 * load) / 1e-3)
    status, figures, _ = run(capsys, "iip3", path, "--f1", f1, "--f2", f2, "--from", 2e-9, "--to", 12e-9,
                             "--pin-dbm", pin)
    assert status == 0
    assert figures["pim3_upper_dbm"] - figures["pim3_lower_dbm"] == pytest.approx(20 * math.log10(2), abs=0.1)
    assert figures["iip3_lower_dbm"] == pytest.approx(expected, abs=0.2)
    assert figures["iip3_upper_dbm"] == pytest.approx(expected - 10 * math.log10(2), abs=0.2)
    assert figures["iip3_dbm"] == pytest.approx(expected - 5 * math.log10(2), abs=0.2)


# Start-up

RAMP_END = 10e-6
SETTLED_CURRENT = 8.5e-3
KICK_MAX = 0.3


def write_startup(path, onset, constant, overshoot=False, current=SETTLED_CURRENT, kick_final=2e-3, bumps=()):
    """Write the supply current and the start-up gate, with gate bumps given as (time, height)."""
    time = uneven_time(40e-6, 5e-9, 20e-9, seed=7, marks=[moment for moment, _ in bumps])
    elapsed = np.clip(time - onset, 0, None)
    decay = np.exp(-elapsed / constant)
    if overshoot:
        supply = current * (1 + 0.5 * decay)
    else:
        supply = current * (1 - decay)
    supply = np.where(time >= onset, supply, 0.0)
    kick = kick_final + np.where(time >= onset, 1.2 * np.exp(-elapsed / 0.2e-6), np.clip(time / RAMP_END, 0, 1))
    for moment, height in bumps:
        kick = kick + height * np.exp(-((time - moment) / 50e-9) ** 2)
    return write_traces(path, time, supply, kick)


def startup_arguments(path, corner="tt", kick_max=KICK_MAX):
    return ["startup", path, "--ramp-end", RAMP_END, "--corner", corner, "--kick-max", kick_max]


@pytest.mark.parametrize("onset, overshoot, expected", [
    (10e-6, False, 0.5 * math.log(20)),
    (5e-6, False, 0.5 * math.log(20) - 5),
    (10e-6, True, 0.5 * math.log(10)),
], ids=["after_ramp", "before_ramp", "overshoot"])
def test_startup_settling(onset, overshoot, expected, tmp_path, capsys):
    path = write_startup(tmp_path / "startup.txt", onset, 0.5e-6, overshoot)
    status, figures, _ = run(capsys, *startup_arguments(path))
    assert status == 0
    assert figures["idd_ma"] == pytest.approx(8.5, rel=1e-4)
    assert figures["kick_v"] == pytest.approx(2e-3, abs=1e-5)
    assert figures["settle_us"] == pytest.approx(expected, abs=0.005)


def test_startup_band(tmp_path, capsys):
    path = write_startup(tmp_path / "startup.txt", 10e-6, 0.5e-6)
    status, figures, _ = run(capsys, *startup_arguments(path), "--band", 0.01)
    assert status == 0
    assert figures["settle_us"] == pytest.approx(0.5 * math.log(100), abs=0.005)


@pytest.mark.parametrize("kick_final, kept", [(0.25, True), (0.35, False), (0.6, False), (-0.05, True)])
def test_startup_gate_limit(kick_final, kept, tmp_path, capsys):
    path = write_startup(tmp_path / "startup.txt", 10e-6, 0.5e-6, kick_final=kick_final)
    status, figures, messages = run(capsys, *startup_arguments(path))
    assert status == 0
    assert figures["kick_v"] == pytest.approx(kick_final, abs=1e-5)
    assert figures["idd_ma"] == pytest.approx(8.5, rel=1e-4)
    assert ("settle_us" in figures) == kept
    if not kept:
        assert "start-up gate" in messages and "settle_us withheld" in messages


def test_startup_gate_limit_scales(tmp_path, capsys):
    # A gate at 0.35 V passes a limit of 0.6 V and fails one of 0.3 V.
    path = write_startup(tmp_path / "startup.txt", 10e-6, 0.5e-6, kick_final=0.35)
    _, figures, _ = run(capsys, *startup_arguments(path, kick_max=0.6))
    assert "settle_us" in figures
    _, figures, _ = run(capsys, *startup_arguments(path, kick_max=0.3))
    assert "settle_us" not in figures


@pytest.mark.parametrize("bumps", [[(36.5e-6, 0.4), (39.0e-6, 0.2)], [(36.5e-6, 0.2), (39.0e-6, 0.4)]],
                         ids=["highest_first", "highest_last"])
def test_startup_gate_highest_in_last_tenth(bumps, tmp_path, capsys):
    # A taller bump at 30 us lies before the last tenth and must not count.
    path = write_startup(tmp_path / "startup.txt", 10e-6, 0.5e-6, bumps=[(30e-6, 0.9)] + bumps)
    status, figures, _ = run(capsys, *startup_arguments(path))
    assert status == 0
    assert figures["kick_v"] == pytest.approx(0.402, abs=1e-3)
    assert "settle_us" not in figures


def test_startup_gate_limit_must_be_given(tmp_path, capsys):
    path = write_startup(tmp_path / "startup.txt", 10e-6, 0.5e-6)
    assert "positive" in expect_error(capsys, *startup_arguments(path, kick_max=0))
    with pytest.raises(SystemExit):
        measure.main([str(argument) for argument in startup_arguments(path)[:-2]])


def test_startup_still_drifting_withholds_settling(tmp_path, capsys):
    # The current still climbs at the end, so its last sample lies above the band.
    time = uneven_time(40e-6, 5e-9, 20e-9, seed=7)
    supply = SETTLED_CURRENT * time / 40e-6
    path = write_traces(tmp_path / "startup.txt", time, supply, np.full_like(time, 2e-3))
    status, figures, messages = run(capsys, *startup_arguments(path))
    assert status == 0
    assert set(figures) == {"idd_ma", "kick_v"}
    assert figures["idd_ma"] == pytest.approx(0.95 * 8.5, rel=1e-3)
    assert "still outside the band" in messages


@pytest.mark.parametrize("current, corner, kept", [(3e-3, "tt", False), (8.5e-3, "ss_cold", True),
                                                   (8.5e-3, "ff_hot", True), (2e-3, "ss_hot", False)])
def test_startup_supply_check(current, corner, kept, tmp_path, capsys):
    path = write_startup(tmp_path / "startup.txt", 10e-6, 0.5e-6, current=current)
    status, figures, _ = run(capsys, *startup_arguments(path, corner=corner))
    assert status == 0
    assert ("idd_ma" in figures) == kept
    if kept:
        assert figures["idd_ma"] == pytest.approx(current * 1e3, rel=1e-4)
    assert ("settle_us" in figures) == kept
    assert ("kick_v" in figures) == kept


def test_startup_needs_two_traces(tmp_path, capsys):
    # A file with the start-up and reference currents as extra traces is refused.
    time = uneven_time(40e-6, 5e-9, 20e-9, seed=7)
    path = write_traces(tmp_path / "startup.txt", time, np.full_like(time, SETTLED_CURRENT),
                        np.full_like(time, 0.1e-6), np.full_like(time, 100e-6))
    assert "columns" in expect_error(capsys, *startup_arguments(path))


# Bias lines after a supply kick

KICK_FROM, KICK_TO = 55e-9, 1.05e-6
KICK_FLOOR = 0.1e-3
RING_FREQUENCY = 20e6
BIAS_LEVELS = [0.89, 1.22, 0.62, 0.86]


def second_order(time, onset, ratio, amplitude):
    """Step response of a two-pole loop whose overshoot, and each later peak over the one before, is ratio."""
    elapsed = np.clip(time - onset, 0, None)
    omega = 2 * np.pi * RING_FREQUENCY
    sigma = -math.log(ratio) * omega / math.pi
    return amplitude * (1 - np.exp(-sigma * elapsed) * (np.cos(omega * elapsed) + sigma / omega * np.sin(omega * elapsed)))


def first_order(time, onset, constant, amplitude):
    return amplitude * (1 - np.exp(-np.clip(time - onset, 0, None) / constant))


def write_biaskick(path, lines):
    """Write the four bias lines, each a level, a fast kick that ends before the window and a response."""
    time = uneven_time(KICK_TO, 0.2e-9, 0.5e-9, seed=11, marks=[50e-9, 60e-9])
    kick = np.where((time > 50e-9) & (time < 53e-9), 3e-3 * np.sin(2 * np.pi * 1e9 * (time - 50e-9)), 0.0)
    traces = [level + kick + response(time) for level, response in zip(BIAS_LEVELS, lines)]
    return write_traces(path, time, *traces)


def biaskick_arguments(path):
    return ["biaskick", path, "--from", KICK_FROM, "--to", KICK_TO, "--floor", KICK_FLOOR]


def ringing(ratio, amplitude=-2e-3):
    return lambda time: second_order(time, 60e-9, ratio, amplitude)


def settling(constant=20e-9, amplitude=1e-3):
    return lambda time: first_order(time, 60e-9, constant, amplitude)


def quiet():
    """Settle by less than the floor, which reads zero."""
    return settling(amplitude=0.05e-3)


def ring_behind_recovery(ratio, jump=10e-3, constant=5e-9, frequency=5e6, amplitude=1e-3):
    """Recover from the kick with a fast time constant, under a slow two-pole ring of the given ratio."""
    def line(time):
        elapsed = np.clip(time - 50.5e-9, 0, None)
        omega = 2 * np.pi * frequency
        sigma = -math.log(ratio) * omega / math.pi
        ring = 1 - np.exp(-sigma * elapsed) * (np.cos(omega * elapsed) + sigma / omega * np.sin(omega * elapsed))
        return np.where(time > 50.5e-9, jump * np.exp(-elapsed / constant), 0.0) + amplitude * ring
    return line


def expect_withheld(capsys, path, node, lobes):
    status, figures, messages = run(capsys, *biaskick_arguments(path))
    assert status == 0
    assert figures == {}
    assert f"{node} moves" in messages and f"slope has {lobes} lobes" in messages
    assert "ring_ratio_max withheld" in messages


@pytest.mark.parametrize("lines", [
    [ringing(0.3), ringing(0.12), quiet(), quiet()],
    [quiet(), quiet(), ringing(0.12), ringing(0.3)],
    [quiet(), ringing(0.3, amplitude=2e-3), quiet(), ringing(0.12, amplitude=-20e-3)],
], ids=["worst_first", "worst_last", "rising_and_large"])
def test_biaskick_ratio_of_two_pole_loop(lines, tmp_path, capsys):
    path = write_biaskick(tmp_path / "biaskick.txt", lines)
    status, figures, _ = run(capsys, *biaskick_arguments(path))
    assert status == 0
    assert figures == {"ring_ratio_max": pytest.approx(0.3, abs=0.01)}


@pytest.mark.parametrize("ratio", [0.15, 0.23, 0.45])
def test_biaskick_ratio_follows_damping(ratio, tmp_path, capsys):
    path = write_biaskick(tmp_path / "biaskick.txt", [quiet(), ringing(ratio), quiet(), quiet()])
    _, figures, _ = run(capsys, *biaskick_arguments(path))
    assert figures["ring_ratio_max"] == pytest.approx(ratio, abs=0.01)


@pytest.mark.parametrize("ratio", [0.3, 0.8])
@pytest.mark.parametrize("jump", [10e-3, -20e-3], ids=["falling", "rising"])
def test_biaskick_ring_behind_a_fast_recovery(ratio, jump, tmp_path, capsys):
    # The recovery's slope is over twenty times the ring's, and a lobe floor
    # taken from it read 0 for a ratio of 0.3 and 0.18 for 0.8.
    path = write_biaskick(tmp_path / "biaskick.txt", [quiet(), ring_behind_recovery(ratio, jump), quiet(), quiet()])
    status, figures, _ = run(capsys, *biaskick_arguments(path))
    assert status == 0
    assert figures == {"ring_ratio_max": pytest.approx(ratio, abs=0.02)}


def test_biaskick_quiet_lines_read_zero(tmp_path, capsys):
    path = write_biaskick(tmp_path / "biaskick.txt", [quiet(), quiet(), quiet(), quiet()])
    status, figures, messages = run(capsys, *biaskick_arguments(path))
    assert status == 0
    assert figures == {"ring_ratio_max": 0}
    assert messages.count("under the floor, ring ratio 0") == 4


def expect_bound(capsys, path, node):
    status, figures, messages = run(capsys, *biaskick_arguments(path))
    assert status == 0
    assert figures == {"ring_ratio_max": pytest.approx(0.1)}
    assert f"{node} moves" in messages and "ring ratio is under 0.1" in messages


def test_biaskick_bounds_a_ring_too_damped_to_compare(tmp_path, capsys):
    # A ratio of 0.05 leaves the third lobe of the slope at 0.25% of the first,
    # under a tenth of the second, so only two lobes qualify, and the line has
    # settled long before the second half of the window.
    path = write_biaskick(tmp_path / "biaskick.txt", [quiet(), ringing(0.05), quiet(), quiet()])
    expect_bound(capsys, path, "vb1c")


def test_biaskick_independent_of_kick_size(tmp_path, capsys):
    small = write_biaskick(tmp_path / "small.txt", [ringing(0.2, 0.5e-3), quiet(), quiet(), quiet()])
    large = write_biaskick(tmp_path / "large.txt", [ringing(0.2, 50e-3), quiet(), quiet(), quiet()])
    _, first, _ = run(capsys, *biaskick_arguments(small))
    _, second, _ = run(capsys, *biaskick_arguments(large))
    assert first["ring_ratio_max"] == pytest.approx(0.2, abs=0.01)
    assert second["ring_ratio_max"] == pytest.approx(first["ring_ratio_max"], abs=1e-3)


@pytest.mark.parametrize("line", [settling(20e-9, 1e-3), settling(40e-9, -3e-3)], ids=["fast", "falling"])
def test_biaskick_bounds_a_settled_monotonic_line(line, tmp_path, capsys):
    path = write_biaskick(tmp_path / "biaskick.txt", [quiet(), quiet(), quiet(), line])
    expect_bound(capsys, path, "ngate")


def rounded(line, step=1e-9, frequency=3e6):
    """Flip the last printed digit of a trace at a few MHz, as the solver does once it has settled."""
    return lambda time: line(time) + step * np.sign(np.sin(2 * np.pi * frequency * time))


@pytest.mark.parametrize("line", [settling(15e-9, 4.5e-3), settling(15e-9, -4e-3)], ids=["falling", "rising"])
def test_biaskick_bounds_a_settled_line_with_rounding(line, tmp_path, capsys):
    # ngate of the weak-inversion reference settled within 200 ns and then
    # turned only with the trace's last digit, 10 pV, and those turns read
    # as eight lobes of ratio 1.3.
    path = write_biaskick(tmp_path / "biaskick.txt", [quiet(), quiet(), quiet(), rounded(line)])
    expect_bound(capsys, path, "ngate")


@pytest.mark.parametrize("line", [settling(1e-6, 1.5e-3), settling(0.3e-6, 5e-3)], ids=["slower_than_the_window", "still_settling"])
def test_biaskick_withholds_a_line_still_moving(line, tmp_path, capsys):
    # A line above the floor with a single lobe that still moves late in the
    # window cannot tell a damped loop from a ring slower than the window.
    path = write_biaskick(tmp_path / "biaskick.txt", [quiet(), quiet(), quiet(), line])
    expect_withheld(capsys, path, "ngate", 1)


def overshoot(time):
    """Rise in 5 ns to 37% past the final value, then fall back in 20 ns."""
    return 1e-3 * (first_order(time, 60e-9, 5e-9, 2) - first_order(time, 60e-9, 20e-9, 1))


def bump(time):
    """Rise in 5 ns and fall back to the start in 20 ns."""
    return 1e-3 * (first_order(time, 60e-9, 5e-9, 1) - first_order(time, 60e-9, 20e-9, 1))


@pytest.mark.parametrize("shape", [overshoot, bump], ids=["overshoot", "bump"])
def test_biaskick_bounds_one_turn(shape, tmp_path, capsys):
    path = write_biaskick(tmp_path / "biaskick.txt", [quiet(), quiet(), shape, quiet()])
    expect_bound(capsys, path, "pgate")


def test_biaskick_ringing_on_a_slow_settle(tmp_path, capsys):
    # Ringing of ratio 0.3 on a settle ten times its size never crosses the final
    # value, but its slope outruns the settle's and still turns every half period.
    def riding(time):
        return first_order(time, 60e-9, 1e-6, 20e-3) + second_order(time, 60e-9, 0.3, 2e-3)

    path = write_biaskick(tmp_path / "biaskick.txt", [quiet(), riding, quiet(), quiet()])
    _, figures, _ = run(capsys, *biaskick_arguments(path))
    assert 0.29 < figures["ring_ratio_max"] < 0.5


def test_biaskick_wiggle_before_a_ring(tmp_path, capsys):
    # A 1 uV wiggle ahead of a 1 mV ring turns the slope twice, and without
    # the swing rule its lobes would be compared with the ring's.
    def wiggle_then_ring(time):
        wiggle = np.where((time > 56e-9) & (time < 59e-9), 1e-6 * np.sin(2 * np.pi * 0.33e9 * (time - 56e-9)), 0.0)
        return second_order(time, 60e-9, 0.3, 1e-3) + wiggle

    path = write_biaskick(tmp_path / "biaskick.txt", [quiet(), quiet(), wiggle_then_ring, quiet()])
    _, figures, _ = run(capsys, *biaskick_arguments(path))
    assert figures["ring_ratio_max"] == pytest.approx(0.3, abs=0.01)


@pytest.mark.parametrize("ratio", [1.0, 1.3], ids=["sustained", "growing"])
def test_biaskick_undamped(ratio, tmp_path, capsys):
    def oscillation(time):
        elapsed = np.clip(time - 60e-9, 0, None)
        growth = ratio ** (elapsed * 2 * RING_FREQUENCY)
        return 1e-3 * growth * np.sin(2 * np.pi * RING_FREQUENCY * elapsed)

    path = write_biaskick(tmp_path / "biaskick.txt", [quiet(), quiet(), oscillation, quiet()])
    _, figures, _ = run(capsys, *biaskick_arguments(path))
    assert figures["ring_ratio_max"] >= ratio - 0.01


def test_biaskick_line_that_does_not_move(tmp_path, capsys):
    path = write_biaskick(tmp_path / "biaskick.txt", [quiet(), quiet(), lambda time: 0 * time, quiet()])
    assert "pgate does not move" in expect_error(capsys, *biaskick_arguments(path))


def test_biaskick_window_too_short(tmp_path, capsys):
    path = write_biaskick(tmp_path / "biaskick.txt", [ringing(0.3), quiet(), quiet(), quiet()])
    assert "too short" in expect_error(capsys, "biaskick", path, "--from", KICK_FROM, "--to", 58e-9,
                                       "--floor", KICK_FLOOR)


def test_biaskick_floor(tmp_path, capsys):
    # The same ringing reads zero under the floor and its ratio above it.
    small = write_biaskick(tmp_path / "small.txt", [quiet(), quiet(), ringing(0.4, 0.05e-3), quiet()])
    large = write_biaskick(tmp_path / "large.txt", [quiet(), quiet(), ringing(0.4, 1e-3), quiet()])
    _, below, messages = run(capsys, *biaskick_arguments(small))
    assert below["ring_ratio_max"] == 0
    assert "pgate moves" in messages and "under the floor" in messages
    _, above, _ = run(capsys, *biaskick_arguments(large))
    assert above["ring_ratio_max"] == pytest.approx(0.4, abs=0.01)


@pytest.mark.parametrize("floor", [0, -1e-3])
def test_biaskick_floor_must_be_positive(floor, tmp_path, capsys):
    path = write_biaskick(tmp_path / "biaskick.txt", [ringing(0.3), quiet(), quiet(), quiet()])
    assert "floor" in expect_error(capsys, "biaskick", path, "--from", KICK_FROM, "--to", KICK_TO, "--floor", floor)


def test_biaskick_supply_check(tmp_path, capsys):
    path = write_biaskick(tmp_path / "biaskick.txt", [ringing(0.3), quiet(), quiet(), quiet()])
    status, figures, messages = run(capsys, *biaskick_arguments(path), "--supply", write_supply(tmp_path, 1e-3),
                                    "--corner", "tt")
    assert status == 0
    assert figures == {"idd_ma": pytest.approx(1.0)}
    assert "ring_ratio_max" in messages and "withheld" in messages


# Stack headroom of M1 and M1c

@pytest.mark.parametrize("row, m1, m1c, least", [
    ("0.30 0.12 0.35 0.15", 0.18, 0.20, 0.18),
    ("0.35 0.15 0.30 0.12", 0.20, 0.18, 0.18),
    ("0.24 0.14 0.175 0.197", 0.10, -0.022, -0.022),
], ids=["m1_tighter", "m1c_tighter", "m1c_out_of_saturation"])
def test_stack_headroom(row, m1, m1c, least, tmp_path, capsys):
    path = tmp_path / "stack.txt"
    path.write_text(f"{row}\n")
    status, figures, _ = run(capsys, "stack", path)
    assert status == 0
    assert figures == {"m1_headroom_v": pytest.approx(m1, abs=1e-9), "m1c_headroom_v": pytest.approx(m1c, abs=1e-9),
                       "stack_headroom_v": pytest.approx(least, abs=1e-9)}


@pytest.mark.parametrize("text", ["", "0.30 0.12 0.35\n", "0.30 0.12 0.35 0.15 0.2\n", "0.30 0.12 0.35 0.15",
                                  "0.30 0.12 0.35 0.15\n0.30 0.12 0.35 0.15\n", "0.30 0.12 0.35 nan\n",
                                  "0.30 0.12 0.35 0.15V\n", "0.30 0 0.35 0.15\n", "0.30 0.12 0.35 -0.15\n"],
                         ids=["empty", "three", "five", "no_newline", "two_rows", "nan", "unit", "zero_vdsat",
                              "negative_vdsat"])
def test_stack_file_garbled(text, tmp_path, capsys):
    path = tmp_path / "stack.txt"
    path.write_text(text)
    expect_error(capsys, "stack", path)


def test_stack_supply_check(tmp_path, capsys):
    path = tmp_path / "stack.txt"
    path.write_text("0.30 0.12 0.35 0.15\n")
    status, figures, _ = run(capsys, "stack", path, "--supply", write_supply(tmp_path, 8.5e-3), "--corner", "tt")
    assert status == 0
    assert figures["stack_headroom_v"] == pytest.approx(0.18, abs=1e-9)
    status, figures, messages = run(capsys, "stack", path, "--supply", write_supply(tmp_path, 1e-5), "--corner", "tt")
    assert status == 0
    assert figures == {"idd_ma": pytest.approx(0.01)}
    assert "stack_headroom_v" in messages


# Interstage ringing after a kick

KICK_AT = 1e-9
LATE_FROM, LATE_TO = 15e-9, 30e-9
RING_HZ = 4e9


def kick_ring(time, ratio, amplitude):
    """Return a 4 GHz ring from the kick whose swing 15 ns later is ratio times its first."""
    elapsed = time - KICK_AT
    decay = 0.0 if ratio == 1 else -math.log(ratio) / LATE_FROM
    return np.where(elapsed >= 0, amplitude * np.exp(-decay * elapsed) * np.cos(2 * np.pi * RING_HZ * elapsed), 0.0)


def kick_settle(time, amplitude, constant):
    elapsed = time - KICK_AT
    return np.where(elapsed >= 0, amplitude * np.exp(-elapsed / constant), 0.0)


def write_kick(path, ratios, settles=((0.0, 1e-9),) * 3, stop=31e-9):
    time = uneven_time(stop, 3e-12, 5e-12, seed=7, marks=[KICK_AT])
    levels, amplitudes = [1.75, 0.81, 0.70], [0.32, 0.078, 0.28]
    traces = [level + kick_ring(time, ratio, amplitude) + kick_settle(time, *settle)
              for level, ratio, amplitude, settle in zip(levels, ratios, amplitudes, settles)]
    return write_traces(path, time, *traces)


def kick_arguments(path):
    return ["kick", path, "--kick", KICK_AT, "--late-from", LATE_FROM, "--late-to", LATE_TO]


@pytest.mark.parametrize("ratios", [[1e-2, 1e-4, 1e-3], [1e-4, 1e-3, 1e-2]], ids=["worst_first", "worst_last"])
def test_kick_late_swing_of_a_decaying_ring(ratios, tmp_path, capsys):
    path = write_kick(tmp_path / "kick.txt", ratios)
    status, figures, messages = run(capsys, *kick_arguments(path))
    assert status == 0
    for node, ratio in zip(["g2", "s2", "d1"], ratios):
        assert figures[f"late_ratio_{node}"] == pytest.approx(ratio, rel=0.03)
    assert figures["late_ratio_max"] == pytest.approx(1e-2, rel=0.03)
    assert "first swing 320 mV" in messages


def test_kick_sustained_ring(tmp_path, capsys):
    path = write_kick(tmp_path / "kick.txt", [1, 1e-4, 1e-4])
    status, figures, _ = run(capsys, *kick_arguments(path))
    assert status == 0
    assert figures["late_ratio_max"] == pytest.approx(1.0, rel=0.01)


def test_kick_ignores_a_slow_settle(tmp_path, capsys):
    # The settles add to the first swing. The one at g2 is 15 times the ring
    # 15 ns after the kick but bends too little within a piece to read as a
    # swing, and the drift at d1 is a straight line.
    settles = [(0.1, 5e-9), (0.0, 1e-9), (0.2, 1e-6)]
    path = write_kick(tmp_path / "kick.txt", [1e-3, 1e-4, 1e-4], settles)
    status, figures, _ = run(capsys, *kick_arguments(path))
    assert status == 0
    assert figures["late_ratio_g2"] == pytest.approx(1e-3 * 0.32 / 0.42, rel=0.1)
    assert figures["late_ratio_s2"] == pytest.approx(1e-4, rel=0.03)
    assert figures["late_ratio_d1"] == pytest.approx(1e-4 * 0.28 / 0.48, rel=0.03)

    # a single line through the whole late window reads the settle instead
    status, figures, _ = run(capsys, *kick_arguments(path), "--piece", LATE_TO - LATE_FROM)
    assert status == 0
    assert figures["late_ratio_g2"] > 3e-3


def test_kick_node_that_does_not_move(tmp_path, capsys):
    path = write_kick(tmp_path / "kick.txt", [1e-3, 1e-3, 1e-3])
    lines = []
    for line in path.read_text().splitlines():
        tokens = line.split()
        tokens[3] = "8.1e-01"
        lines.append(" " + "  ".join(tokens) + " \n")
    path.write_text("".join(lines))
    assert "s2 does not move" in expect_error(capsys, *kick_arguments(path))


def test_kick_run_too_short(tmp_path, capsys):
    path = write_kick(tmp_path / "kick.txt", [1e-3, 1e-3, 1e-3], stop=25e-9)
    assert "does not cover" in expect_error(capsys, *kick_arguments(path))


@pytest.mark.parametrize("change, words", [
    (["--kick", 0.0], "no operating point"),
    (["--late-to", 10e-9], "late window"),
    (["--late-from", -0.5], "late window"),
    (["--piece", 0.0], "piece"),
], ids=["kick_at_start", "empty_window", "negative_window", "zero_piece"])
def test_kick_arguments_checked(change, words, tmp_path, capsys):
    path = write_kick(tmp_path / "kick.txt", [1e-3, 1e-3, 1e-3])
    assert words in expect_error(capsys, *kick_arguments(path), *change)


def test_kick_supply_check(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_EXPECTED_SUPPLY_MA", "10.2")
    path = write_kick(tmp_path / "kick.txt", [1e-3, 1e-3, 1e-3])
    arguments = [*kick_arguments(path), "--corner", "ss_low_rc", "--supply"]
    status, figures, _ = run(capsys, *arguments, write_supply(tmp_path, 9.2e-3))
    assert status == 0
    assert "late_ratio_max" in figures
    status, figures, messages = run(capsys, *arguments, write_supply(tmp_path, 4e-3))
    assert status == 0
    assert set(figures) == {"idd_ma"} and "withheld" in messages


# Series resistance of M2's gate loop

def write_spectra(path, frequency, *spectra):
    """Write complex columns the way wrdata does, with the frequency before every vector."""
    with open(path, "w") as stream:
        for index, point in enumerate(frequency):
            stream.write("".join(f" {point:.8e}  {value[index].real:.8e}  {value[index].imag:.8e} "
                                 for value in spectra) + "\n")
    return path


def loop_impedance(frequency, least, where):
    return least + 10 * ((frequency - where) / 1e9) ** 2 + 1j * 400 * (frequency - 6.5e9) / 1e9


def gateloop_arguments(path):
    return ["gateloop", path, "--from", 3e9, "--to", 7e9]


@pytest.mark.parametrize("least, where", [(12.5, 5.4e9), (-3.0, 5.47e9), (0.6, 3.0e9)],
                         ids=["positive", "negative", "band_edge"])
def test_gateloop_least_resistance(least, where, tmp_path, capsys):
    frequency = np.linspace(3e9, 7e9, 401)
    path = write_spectra(tmp_path / "gateloop.txt", frequency, loop_impedance(frequency, least, where))
    status, figures, _ = run(capsys, *gateloop_arguments(path))
    assert status == 0
    assert figures == {"re_z_min_ohm": pytest.approx(least, abs=1e-6), "re_z_min_ghz": pytest.approx(where / 1e9)}


def test_gateloop_ignores_points_outside_the_band(tmp_path, capsys):
    frequency = np.linspace(2e9, 8e9, 601)
    impedance = loop_impedance(frequency, 8.0, 5.0e9) - 50 * ((frequency < 3e9) | (frequency > 7e9))
    path = write_spectra(tmp_path / "gateloop.txt", frequency, impedance)
    status, figures, _ = run(capsys, *gateloop_arguments(path))
    assert status == 0
    assert figures["re_z_min_ohm"] == pytest.approx(8.0)


def test_gateloop_band_not_covered(tmp_path, capsys):
    frequency = np.linspace(3.5e9, 7e9, 351)
    path = write_spectra(tmp_path / "gateloop.txt", frequency, loop_impedance(frequency, 8.0, 5e9))
    assert "no point at 3 GHz" in expect_error(capsys, *gateloop_arguments(path))


def test_gateloop_supply_check(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_EXPECTED_SUPPLY_MA", "10.2")
    frequency = np.linspace(3e9, 7e9, 401)
    path = write_spectra(tmp_path / "gateloop.txt", frequency, loop_impedance(frequency, 8.0, 5e9))
    arguments = [*gateloop_arguments(path), "--corner", "ss_low_rc", "--supply"]
    status, figures, _ = run(capsys, *arguments, write_supply(tmp_path, 12.1e-3))
    assert status == 0
    assert set(figures) == {"idd_ma", "re_z_min_ohm", "re_z_min_ghz"}
    status, figures, _ = run(capsys, *arguments, write_supply(tmp_path, 25e-3))
    assert status == 0
    assert set(figures) == {"idd_ma"}


# Self-resonance of the coils

COIL_NAMES = ["lg1", "ls1", "l1", "lg2", "ld"]
COIL_VALUES = [2.63e-9, 0.70e-9, 6.33e-9, 4.84e-9, 1.27e-9]


def coil_impedance(frequency, inductance):
    """Impedance of the coil model at one end with the other grounded, Q 8 at 4 GHz and 12.5 fF/nH ports."""
    omega = 2 * np.pi * frequency
    series = 2 * np.pi * 4e9 * inductance / 8 + 1j * omega * inductance
    port = 25 + 1 / (1j * omega * 12.5e-6 * inductance)
    return series * port / (series + port)


def coil_resonance(inductance):
    """Find where the model's reactance turns negative, by bisection."""
    low, high = 1e9, 200e9
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if coil_impedance(middle, inductance).imag > 0 else (low, middle)
    return low


def write_coils(path, values=COIL_VALUES, top=100e9):
    frequency = np.linspace(1e9, top, int(round((top - 1e9) / 20e6)) + 1)
    return write_spectra(path, frequency, *[coil_impedance(frequency, value) for value in values])


def coils_arguments(path, names=COIL_NAMES):
    return ["coils", path, "--names", *names]


def test_coils_least_self_resonance(tmp_path, capsys):
    path = write_coils(tmp_path / "coils.txt")
    status, figures, messages = run(capsys, *coils_arguments(path))
    assert status == 0
    for name, value in zip(COIL_NAMES, COIL_VALUES):
        assert figures[f"srf_{name}_ghz"] == pytest.approx(coil_resonance(value) / 1e9, rel=1e-3)
    assert figures["srf_min_ghz"] == figures["srf_l1_ghz"]
    assert 6.5 < figures["srf_l1_ghz"] < 7.5
    assert "coil l1" in messages


def test_coils_above_the_sweep(tmp_path, capsys):
    path = write_coils(tmp_path / "coils.txt", top=40e9)
    assert "ls1 stays inductive" in expect_error(capsys, *coils_arguments(path))


def test_coils_capacitive_at_the_start(tmp_path, capsys):
    path = write_coils(tmp_path / "coils.txt", values=[*COIL_VALUES[:4], 200e-9])
    assert "ld is not inductive" in expect_error(capsys, *coils_arguments(path))


@pytest.mark.parametrize("names, words", [
    (COIL_NAMES[:4], "columns"),
    (["lg1", "ls1", "l1", "lg2", "lg1"], "repeat"),
], ids=["too_few_names", "repeated_name"])
def test_coils_names_checked(names, words, tmp_path, capsys):
    path = write_coils(tmp_path / "coils.txt")
    assert words in expect_error(capsys, *coils_arguments(path, names))


# Truncated and garbled files

def detector_case(tmp_path):
    path = write_detector(tmp_path / "atest.txt", [100, 110, 120, 130, 140, 150])
    return path, detector_arguments(path)


def main_case(tmp_path):
    path = write_main(tmp_path / "main.txt", [0.05, 0.02, 0.01])
    return path, main_arguments(path)


def iip3_case(tmp_path):
    time = uneven_time(14e-9, 2e-12, 4e-12, seed=5)
    drive = 0.03 * (np.cos(2 * np.pi * 3.9e9 * time) + np.cos(2 * np.pi * 4.1e9 * time))
    path = write_traces(tmp_path / "rfout.txt", time, 3 * drive - 4 * drive ** 3)
    return path, ["iip3", path, "--f1", 3.9e9, "--f2", 4.1e9, "--from", 2e-9, "--to", 12e-9, "--pin-dbm", -30]


def startup_case(tmp_path):
    path = write_startup(tmp_path / "startup.txt", 10e-6, 0.5e-6)
    return path, startup_arguments(path)


def biaskick_case(tmp_path):
    path = write_biaskick(tmp_path / "biaskick.txt", [ringing(0.3), quiet(), quiet(), quiet()])
    return path, biaskick_arguments(path)


def kick_case(tmp_path):
    path = write_kick(tmp_path / "kick.txt", [1e-3, 1e-4, 1e-4])
    return path, kick_arguments(path)


def gateloop_case(tmp_path):
    frequency = np.linspace(3e9, 7e9, 401)
    path = write_spectra(tmp_path / "gateloop.txt", frequency, loop_impedance(frequency, 8.0, 5e9))
    return path, gateloop_arguments(path)


def coils_case(tmp_path):
    path = write_coils(tmp_path / "coils.txt")
    return path, coils_arguments(path)


def stack_case(tmp_path):
    path = tmp_path / "stack.txt"
    path.write_text(" 0.30  0.12  0.35  0.15 \n")
    return path, ["stack", path]


def copied_case(name, arguments):
    def build(tmp_path):
        path = tmp_path / name
        shutil.copy(CASES / name, path)
        return path, [arguments[0], path, *arguments[1:]]
    return build


# Keep this fraction of rows to stop each file before its band end, last
# window or ramp end
READERS = {
    "sparam": (copied_case("worst_first.s2p", ["sparam"]), 0.8),
    "noise": (copied_case("noise_worst_first.txt", ["noise", "--rs", 50]), 0.7),
    "detector": (detector_case, 0.97),
    "main": (main_case, 0.9),
    "iip3": (iip3_case, 0.75),
    "startup": (startup_case, 0.2),
    "biaskick": (biaskick_case, 0.9),
    "stack": (stack_case, 0.5),
    "kick": (kick_case, 0.9),
    "gateloop": (gateloop_case, 0.9),
    "coils": (coils_case, 0.3),
}


def damage(text, how):
    lines = text.splitlines(keepends=True)
    middle = len(lines) // 2
    if how == "cut_mid_row":
        return "".join(lines[:middle]) + lines[middle][: len(lines[middle]) // 2]
    if how == "cut_mid_row_with_newline":
        return "".join(lines[:middle]) + lines[middle][: len(lines[middle]) // 2].rstrip() + "\n"
    tokens = lines[middle].split()
    if how == "garbled":
        tokens[1] = "0.1x3"
    elif how == "nan":
        tokens[1] = "nan"
    return "".join(lines[:middle]) + " " + "  ".join(tokens) + " \n" + "".join(lines[middle + 1:])


@pytest.mark.parametrize("how", ["cut_mid_row", "cut_mid_row_with_newline", "stops_early", "garbled", "nan"])
@pytest.mark.parametrize("reader", list(READERS))
def test_damaged_file_fails(reader, how, tmp_path, capsys):
    build, kept = READERS[reader]
    path, arguments = build(tmp_path)
    status, _, _ = run(capsys, *arguments)
    assert status == 0, "the undamaged case must pass first"

    text = path.read_text()
    if how == "stops_early":
        lines = text.splitlines(keepends=True)
        damaged = "".join(lines[: int(len(lines) * kept)])
    else:
        damaged = damage(text, how)
    path.write_text(damaged)
    expect_error(capsys, *arguments)


@pytest.mark.parametrize("build", [main_case, startup_case, biaskick_case, kick_case],
                         ids=["main", "startup", "biaskick", "kick"])
def test_time_columns_must_agree(build, tmp_path, capsys):
    path, arguments = build(tmp_path)
    lines = path.read_text().splitlines(keepends=True)
    middle = len(lines) // 2
    tokens = lines[middle].split()
    tokens[2] = f"{float(tokens[2]) * 1.001:.8e}"
    lines[middle] = " " + "  ".join(tokens) + " \n"
    path.write_text("".join(lines))
    assert "time column" in expect_error(capsys, *arguments)


def test_missing_file_fails(tmp_path, capsys):
    expect_error(capsys, "noise", tmp_path / "absent.txt", "--rs", 50)


# Command line

def test_command_line_prints_figures():
    result = subprocess.run([sys.executable, "-m", "saruwb.measure", "noise", "tests/cases/atten6db_inoise.txt",
                             "--rs", "50"], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0
    assert result.stdout == "nf_max_db = 6.0206\n"
    assert "atten6db_inoise.txt" in result.stderr


def test_command_line_error_is_one_line(tmp_path):
    garbled = tmp_path / "garbled.s2p"
    garbled.write_text(damage((CASES / "worst_first.s2p").read_text(), "garbled"))
    result = subprocess.run([sys.executable, "-m", "saruwb.measure", "sparam", str(garbled)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 2
    assert result.stdout == ""
    errors = [line for line in result.stderr.splitlines() if ": error: " in line]
    assert len(errors) == 1 and "not a number" in errors[0]


# S21 shift between two Touchstone files

def shifted_copy(path, changes_db):
    """Copy worst_first.s2p with S21 scaled by the given dB at the given frequencies."""
    lines = []
    for line in (CASES / "worst_first.s2p").read_text().splitlines():
        tokens = line.split()
        if tokens and not line.lstrip().startswith(("!", "#")):
            frequency = float(tokens[0])
            scale = 10 ** (changes_db.get(frequency, 0.0) / 20)
            tokens[3] = f"{float(tokens[3]) * scale:.9g}"
            line = " " + "  ".join(tokens)
        lines.append(line)
    path.write_text("\n".join(lines) + "\n")
    return path


def shift_arguments(tmp_path, low, high, low_current=8.87e-3, high_current=9.04e-3):
    """Arguments of the shift post, with the supply currents of both runs written beside the files."""
    (tmp_path / "supply_high.txt").write_text(f"{high_current:.6e}\n")
    return ["shift", low, high, "--supply", write_supply(tmp_path, low_current), "--corner", "tt",
            "--detector-supply", tmp_path / "supply_high.txt"]


@pytest.mark.parametrize("changes", [{3.5e9: 0.3, 4.5e9: -0.1}, {3.5e9: 0.1, 4.5e9: -0.3}, {3.0e9: -0.3, 5.0e9: 0.1}],
                         ids=["largest_first", "largest_last_falling", "band_edges"])
def test_shift_greatest_in_band(changes, tmp_path, capsys):
    # A larger move at 6 GHz lies outside the band and must not count.
    high = shifted_copy(tmp_path / "high.s2p", changes | {6.0e9: 2.0})
    for first, second in ((CASES / "worst_first.s2p", high), (high, CASES / "worst_first.s2p")):
        status, figures, _ = run(capsys, *shift_arguments(tmp_path, first, second))
        assert status == 0
        assert figures["s21_shift_db"] == pytest.approx(0.3, abs=1e-5)
        assert figures["detector_ma"] == pytest.approx(0.17, abs=1e-6)


def test_shift_identical_files_need_proof(tmp_path, capsys):
    # Two runs with the detector off give the same files, and nothing proves
    # the detector on: no TEST-high current beside them, or no TEST-low one.
    same = CASES / "worst_first.s2p"
    assert "supply_high.txt" in expect_error(capsys, "shift", same, same, "--supply",
                                             write_supply(tmp_path, 8.87e-3), "--corner", "tt")
    assert "--supply" in expect_error(capsys, "shift", same, same)


@pytest.mark.parametrize("high_current, shown", [(8.87e-3, False), (8.90e-3, False), (8.93e-3, True), (9.04e-3, True)],
                         ids=["off", "under_the_least", "over_the_least", "typical"])
def test_shift_needs_the_detector_current(high_current, shown, tmp_path, capsys):
    same = CASES / "worst_first.s2p"
    status, figures, messages = run(capsys, *shift_arguments(tmp_path, same, same, high_current=high_current))
    assert status == 0
    assert figures["detector_ma"] == pytest.approx((high_current - 8.87e-3) * 1e3, abs=1e-6)
    assert ("s21_shift_db" in figures) == shown
    if shown:
        assert figures["s21_shift_db"] == 0
    else:
        assert "s21_shift_db withheld" in messages and "did not turn on" in messages


def test_shift_finds_the_proof_beside_the_files(tmp_path, capsys):
    low, high = tmp_path / "test_low.s2p", tmp_path / "test_high.s2p"
    shutil.copy(CASES / "worst_first.s2p", low)
    shutil.copy(CASES / "worst_first.s2p", high)
    (tmp_path / "supply_high.txt").write_text("9.04e-3\n")
    status, figures, _ = run(capsys, "shift", low, high, "--supply", write_supply(tmp_path, 8.87e-3),
                             "--corner", "tt")
    assert status == 0
    assert figures == {"idd_ma": pytest.approx(8.87), "detector_ma": pytest.approx(0.17), "s21_shift_db": 0}


def test_shift_needs_the_same_frequencies(tmp_path, capsys):
    other = tmp_path / "other.s2p"
    other.write_text((CASES / "worst_first.s2p").read_text().replace(" 4.0e+09 ", " 4.1e+09 "))
    assert "frequencies" in expect_error(capsys, "shift", CASES / "worst_first.s2p", other)


@pytest.mark.parametrize("how", ["cut_mid_row", "garbled"])
def test_shift_damaged_file_fails(how, tmp_path, capsys):
    damaged = tmp_path / "damaged.s2p"
    text = (CASES / "worst_first.s2p").read_text()
    damaged.write_text(text[: len(text) // 2] if how == "cut_mid_row" else damage(text, "garbled"))
    expect_error(capsys, "shift", CASES / "worst_first.s2p", damaged)


# Gate bias headroom beside the S-parameters

def test_headroom_printed_and_withheld(tmp_path, capsys):
    headroom = tmp_path / "headroom.txt"
    headroom.write_text("0.138\n")
    arguments = ["sparam", CASES / "unilateral.s2p", "--headroom", headroom, "--corner", "tt"]
    status, figures, _ = run(capsys, *arguments, "--supply", write_supply(tmp_path, 8.5e-3))
    assert status == 0
    assert figures["vb2_headroom_v"] == pytest.approx(0.138, abs=1e-9)
    status, figures, _ = run(capsys, *arguments, "--supply", write_supply(tmp_path, 1e-5))
    assert status == 0
    assert "vb2_headroom_v" not in figures and "idd_ma" in figures
    headroom.write_text("0.1.38\n")
    expect_error(capsys, *arguments, "--supply", write_supply(tmp_path, 8.5e-3))
