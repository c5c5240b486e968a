# saruwb production test window

import argparse
import datetime
import json
import math
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from saruwb.measure import MeasureError, rise_at_output
from saruwb.runs import CircuitError, git

ROOT = Path(__file__).resolve().parents[1]
CONFIGURATION = ROOT / "bench/passwindow.toml"
BENCH = "production"
LOW_GAIN_PATCH = ROOT / "tests/faults/low_gain.patch"
DOCUMENT = ROOT / "doc/pass_window.md"

FLOOR_DB = 9.0
MISMATCH_SIGMA = 3.0
MISMATCH_SAMPLES = 20

# Files of the project that a copy needs to simulate
COPIED = ("ip", "bench", "saruwb", "signoff", "layout", "tests/faults", "Makefile", "build/gds")

FIGURE = re.compile(r"([a-z0-9_]+) = ([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)")


class WindowError(Exception):
    """Raised when a run is missing or cannot be read."""


def report(message):
    print(message, flush=True)


# Runs

def configuration():
    with open(CONFIGURATION, "rb") as stream:
        return tomllib.load(stream)


def corners():
    return [corner["name"] for corner in configuration()["corner"]]


def tones():
    """Return the tone levels and the test tone from the production bench's post."""
    post = next(bench["post"] for bench in configuration()["bench"] if bench["name"] == BENCH)
    levels = re.search(r"--levels((?: -?[0-9.]+)+)", post)
    test = re.search(r"--test-dbm (-?[0-9.]+)", post)
    if not levels or not test:
        raise WindowError(f"cannot read the tone levels from the post of {BENCH} in {CONFIGURATION}")
    levels = [float(word) for word in levels.group(1).split()]
    test = float(test.group(1))
    if test not in levels:
        raise WindowError(f"the test tone {test:g} dBm is not one of the levels {levels}")
    return levels, levels.index(test) + 1


def simulate(root, corner, out, samples=0, bench=BENCH):
    command = ["signoff", "sim", str(CONFIGURATION.relative_to(ROOT)), bench, "--corner", corner,
               "--samples", str(samples), "--out", str(out)]
    report(f"passwindow: {' '.join(command)} in {root}")
    shutil.rmtree(out, ignore_errors=True)
    result = subprocess.run(command, cwd=root, capture_output=True, text=True)
    Path(f"{out}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise WindowError(f"signoff sim failed at {corner}, see {out}.log")
    return out


def low_gain_copy(folder):
    """Copy the project and plant the low-gain patch in the copy."""
    shutil.rmtree(folder, ignore_errors=True)
    for name in COPIED:
        source, target = ROOT / name, folder / name
        if source.is_dir():
            shutil.copytree(source, target)
        else:
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, target)
    result = subprocess.run(["patch", "-p1", "-i", str(LOW_GAIN_PATCH)], cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise WindowError(f"the low-gain patch does not apply: {result.stdout}{result.stderr}")
    return folder


def run_all(folder, jobs, stages):
    folder.mkdir(parents=True, exist_ok=True)
    names = corners()
    if "corners" in stages:
        runs = [(corner, bench) for corner in names for bench in (BENCH, "enable")]
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            list(pool.map(lambda run: simulate(ROOT, run[0], folder / run[1] / run[0], bench=run[1]), runs))
    if "mismatch" in stages:
        simulate(ROOT, names[0], folder / "mismatch", samples=MISMATCH_SAMPLES)

    # Run the low-gain copy where a 9 dB part rises most
    if "low-gain" in stages:
        runs = read_corners(folder / BENCH, names)
        strongest = max(names, key=lambda corner: runs[corner]["floor_rise_mv"])
        copy = low_gain_copy(folder / "low_gain_copy")
        shutil.rmtree(folder / "low_gain", ignore_errors=True)
        simulate(copy, strongest, folder / "low_gain" / strongest)


# Readers

def read_figures(path, needed):
    try:
        lines = Path(path).read_text(encoding="ascii").splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise WindowError(f"cannot read {path}: {error}") from None
    figures = {}
    for line in lines:
        match = FIGURE.fullmatch(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    missing = [name for name in needed if name not in figures]
    if missing:
        raise WindowError(f"{path} lacks {', '.join(missing)}")
    for name, value in figures.items():
        if not math.isfinite(value):
            raise WindowError(f"{path}: {name} is {value}")
    return figures


def production_figures(path):
    count = len(tones()[0])
    needed = ["no_tone_mv", "floor_rise_mv"] + [f"{name}_{index}" for index in range(1, count + 1)
                                                for name in ("rise_mv", "gain_db", "output_dbm", "tone_settle_ns")]
    return read_figures(path, needed)


def read_corners(folder, names):
    return {corner: production_figures(folder / corner / "spec" / BENCH / corner / "post.log") for corner in names}


def read_enable(folder, names):
    return {corner: read_figures(folder / corner / "spec" / "enable" / corner / "post.log", ["enable_settle_us", "no_tone_mv"])
            for corner in names}


def read_samples(folder):
    samples = [production_figures(path) for path in sorted(Path(folder).glob(f"spec/{BENCH}/*_sample_*/post.log"))]
    if len(samples) < MISMATCH_SAMPLES:
        raise WindowError(f"{folder} holds {len(samples)} mismatch samples, not {MISMATCH_SAMPLES}")
    return samples


# Window

def derive(runs, samples, low_gain, test):
    """Set the lower limit and test the good parts and the low-gain copy against it."""
    floors = np.array([sample["floor_rise_mv"] for sample in samples])

    # Take the detector's mismatch as a spread of the logarithm of a 9 dB part's rise
    sigma = float(np.std(np.log(floors), ddof=1))
    strong = math.exp(MISMATCH_SIGMA * sigma)
    weak = math.exp(-MISMATCH_SIGMA * sigma)

    # The lower limit is the greatest rise of a 9 dB part
    limits = {corner: figures["floor_rise_mv"] * strong for corner, figures in runs.items()}
    binding = max(limits, key=limits.get)
    lower = limits[binding]

    # Good parts must pass with the weakest detector
    good = {corner: figures[f"rise_mv_{test}"] * weak for corner, figures in runs.items()}
    sample_least = min(sample[f"rise_mv_{test}"] for sample in samples)

    # The low-gain copy must fail with the strongest detector
    corner, figures = low_gain
    copy_rise = figures[f"rise_mv_{test}"] * strong

    # Check the rule where the copy sits: the good part's rise read at the copy's output power
    good_run = runs[corner]
    count = sum(name.startswith("rise_mv_") for name in good_run)
    try:
        expected = rise_at_output([good_run[f"output_dbm_{index}"] for index in range(1, count + 1)],
                                  [good_run[f"rise_mv_{index}"] for index in range(1, count + 1)],
                                  figures[f"output_dbm_{test}"])
    except MeasureError as error:
        raise WindowError(f"cannot read the good part at the copy's output power: {error}") from None
    return {
        "sigma_log_rise": sigma,
        "mismatch_sigma": MISMATCH_SIGMA,
        "mismatch_samples": len(samples),
        "strong_factor": strong,
        "weak_factor": weak,
        "lower_mv": lower,
        "binding_corner": binding,
        "good_mv": good,
        "good_least_mv": min(good.values()),
        "good_least_corner": min(good, key=good.get),
        "good_fails": sorted(corner for corner, value in good.items() if value < lower),
        "sample_least_mv": sample_least,
        "low_gain_corner": corner,
        "low_gain_db": figures[f"gain_db_{test}"],
        "low_gain_rise_mv": figures[f"rise_mv_{test}"],
        "low_gain_strong_mv": copy_rise,
        "low_gain_fails": copy_rise < lower,
        "low_gain_output_dbm": figures[f"output_dbm_{test}"],
        "low_gain_expected_mv": expected,
    }


# Circuit of the runs

def record_circuit(folder):
    """Write down which commit's circuit the runs simulated, and whether it had changes of its own."""
    commit = git("rev-parse", "--short", "HEAD")
    changed = git("status", "--porcelain", "--", "ip", "layout")
    words = f"the circuit of commit {commit}"
    if changed:
        words += ", with uncommitted changes in ip/ or layout/"
    (folder / "circuit.txt").write_text(words + "\n")


def read_circuit(folder):
    path = folder / "circuit.txt"
    if not path.exists():
        raise WindowError(f"{path} is missing, so the circuit that the runs simulated is unknown; "
                          "run the stages again with --run")
    return path.read_text().strip()


# Page

def page(runs, enable, samples, low_gain, window, levels, test, command, circuit):
    today = datetime.date.today().isoformat()
    test_dbm = levels[test - 1]
    floors = [sample["floor_rise_mv"] for sample in samples]
    settle = max(max(figures[f"tone_settle_ns_{index}"] for index in range(1, len(levels) + 1))
                 for figures in runs.values())
    enable_settle = max(figures["enable_settle_us"] for figures in enable.values())
    compression = max(figures["gain_db_1"] - figures[f"gain_db_{test}"] for figures in runs.values())
    good = "pass at every corner" if not window["good_fails"] else f"fail at {', '.join(window['good_fails'])}"
    copy = "fails, as it must" if window["low_gain_fails"] else "passes, which is a miss"
    lines = [
        "# saruwb production test window",
        "",
        f"The production test reads atest with no tone and then with a 4 GHz tone of {test_dbm:g} dBm available "
        "from a 50 ohm source, at 27 C and 1.80 V, with TEST high and rfout loaded by 50 ohm. A part passes "
        f"when atest rises by at least {window['lower_mv']:.2f} mV.",
        "",
        f"This page was written on {today} by `{command}`, the last step of `make pass-window`, from the runs that "
        "`make pass-window` makes. They are bench/passwindow.sp (tones) and "
        "bench/enable.sp (TEST rising) on the extracted core with `signoff sim bench/passwindow.toml` at each "
        f"corner below, the tones again with {MISMATCH_SAMPLES} fixed-seed mismatch samples at tt_typical_rc, "
        f"and the tones on a low-gain copy. The runs simulated {circuit}. A window holds only for the circuit "
        "that it was derived on, so it must be derived again after any change to ip/ or layout/.",
        "",
        "## Rule",
        "",
        "The detector on rfout sees only the output power, so the rise of a part whose gain at 4 GHz is exactly "
        f"{FLOOR_DB:g} dB is the rise that the same corner gives at {test_dbm + FLOOR_DB:g} dBm out. It is read "
        "off each corner's rise against output power, on a straight line of log(rise) against dBm between the "
        f"two tones around it. Mismatch spreads that rise by a sigma of {100 * window['sigma_log_rise']:.2f}% "
        f"({window['mismatch_samples']} samples at tt, {min(floors):.2f} to {max(floors):.2f} mV), and the window "
        f"allows {window['mismatch_sigma']:g} sigma of it, a factor of {window['strong_factor']:.3f}. The lower "
        f"limit is the greatest rise of a {FLOOR_DB:g} dB part times that factor, at {window['binding_corner']}. "
        f"There is no upper limit, because a higher gain is no fault.",
        "",
        f"At {test_dbm:g} dBm every corner's gain is within {compression:.2f} dB of its gain at {levels[0]:g} dBm. "
        f"After a tone is applied atest settles within 0.1 mV in at most {settle:.0f} ns, and after TEST rises "
        f"within 0.1 mV in at most {enable_settle:.2f} us.",
        "",
        "## Corners",
        "",
        "| Corner | No tone (mV) | Settling after TEST (us) | "
        + " | ".join(f"Gain at {level:g} dBm (dB)" for level in levels)
        + f" | Rise at {test_dbm:g} dBm (mV) | Rise of a {FLOOR_DB:g} dB part (mV) | Rise with a weak detector (mV) |",
        "|---|---|---|" + "---|" * len(levels) + "---|---|---|",
    ]
    for corner, figures in runs.items():
        gains = " | ".join(f"{figures[f'gain_db_{index}']:.2f}" for index in range(1, len(levels) + 1))
        lines.append(
            f"| {corner} | {figures['no_tone_mv']:.1f} | {enable[corner]['enable_settle_us']:.2f} | {gains} "
            f"| {figures[f'rise_mv_{test}']:.2f} | {figures['floor_rise_mv']:.3f} | {window['good_mv'][corner]:.2f} |")
    lines += [
        "",
        "## Result",
        "",
        "| Quantity | Figure |",
        "|---|---|",
        f"| Lower limit of the rise at {test_dbm:g} dBm | {window['lower_mv']:.2f} mV |",
        f"| Least rise of a good part, detector {window['mismatch_sigma']:g} sigma weak "
        f"| {window['good_least_mv']:.2f} mV ({window['good_least_corner']}) |",
        f"| Least rise of the mismatch samples at tt | {window['sample_least_mv']:.2f} mV |",
        f"| Good parts | {good} |",
        f"| Low-gain copy, gain at {test_dbm:g} dBm ({window['low_gain_corner']}) | {window['low_gain_db']:.2f} dB |",
        f"| Its rise, and with a detector {window['mismatch_sigma']:g} sigma strong "
        f"| {window['low_gain_rise_mv']:.2f} mV, {window['low_gain_strong_mv']:.2f} mV |",
        f"| Low-gain copy | {copy} |",
        "",
        "The low-gain copy is the project with tests/faults/low_gain.patch applied, which sets Lg2 off its value "
        "so that the gain at 4 GHz falls to about 8 dB at the corner where a 9 dB part rises most.",
        "",
        "## Check of the rule",
        "",
        f"The copy puts out {window['low_gain_output_dbm']:.2f} dBm at the test tone and rises "
        f"{window['low_gain_rise_mv']:.2f} mV. Read off the good part's tones at the same output power, as the rule "
        f"reads a {FLOOR_DB:g} dB part, the rise would be {window['low_gain_expected_mv']:.2f} mV. "
        + ("The rule reads high there, so the lower limit errs high, and parts near "
           f"{FLOOR_DB:g} dB fail sooner rather than parts below it passing."
           if window["low_gain_expected_mv"] >= window["low_gain_rise_mv"] else
           "The rule reads low there, so the lower limit may err low, and this stays listed in signoff/pending."),
        "",
    ]
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m saruwb.passwindow")
    parser.add_argument("folder", type=Path, help="run folder, for example build/passwindow")
    parser.add_argument("--run", nargs="*", choices=["corners", "mismatch", "low-gain"],
                        help="run these stages first, every stage when none is named")
    parser.add_argument("--jobs", type=int, default=8)
    parser.add_argument("--page", type=Path, default=DOCUMENT)
    options = parser.parse_args(arguments)
    folder = options.folder.resolve()
    try:
        if options.run is not None:
            folder.mkdir(parents=True, exist_ok=True)
            record_circuit(folder)
            run_all(folder, options.jobs, options.run or ["corners", "mismatch", "low-gain"])
        circuit = read_circuit(folder)
        names = corners()
        levels, test = tones()
        runs = read_corners(folder / BENCH, names)
        enable = read_enable(folder / "enable", names)
        samples = read_samples(folder / "mismatch")
        copies = sorted(path for path in (folder / "low_gain").glob("*") if path.is_dir())
        if len(copies) != 1:
            raise WindowError(f"{folder / 'low_gain'} must hold exactly one run of the low-gain copy")
        corner = copies[0].name
        low_gain = (corner, production_figures(copies[0] / "spec" / BENCH / corner / "post.log"))
        window = derive(runs, samples, low_gain, test)
    except (WindowError, CircuitError) as error:
        print(f"passwindow: error: {error}", file=sys.stderr)
        return 2

    # Write the page and the figures for the plots
    command = f"python -m saruwb.passwindow {options.folder}"
    options.page.write_text(page(runs, enable, samples, low_gain, window, levels, test, command, circuit))
    record = dict(window, levels_dbm=levels, test_dbm=levels[test - 1], runs=runs, low_gain_run=low_gain[1])
    (folder / "window.json").write_text(json.dumps(record, indent=2) + "\n")
    good = "pass" if not window["good_fails"] else "FAIL"
    copy = "fails" if window["low_gain_fails"] else "PASSES"
    report(f"passwindow: lower limit {window['lower_mv']:.3f} mV at {levels[test - 1]:g} dBm, good parts {good}, "
           f"low-gain copy {copy}")
    report(f"passwindow: wrote {options.page} and {folder / 'window.json'}")
    return 0 if not window["good_fails"] and window["low_gain_fails"] else 1


if __name__ == "__main__":
    sys.exit(main())
