# saruwb transient benches against their references

import argparse
import datetime
import json
import os
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from saruwb import passwindow
from saruwb.runs import CircuitError, read_circuit, record_circuit
from saruwb.measure import MeasureError, read_table, settle_time_in, window_mean

ROOT = Path(__file__).resolve().parents[1]
SIGNOFF = "signoff/saruwb.toml"
CROSSINGS = "signoff/crossings.toml"
REFERENCE = "bench/reference.toml"
DOCUMENT = ROOT / "doc/detector_reference.md"

# The benches before they were made cheaper are those of this commit
PRESENT_COMMIT = "4d0e0e3"

# Least slope of the cheaper detector bench against the tight reference (mV/dB)
AGREEMENT = 0.2
SAMPLES = 20
STEPS = 5

# Timing of the tight reference's levels, and the band that a level settles in
TIGHT_START = 40e-9
TIGHT_DWELL = 160e-9
SETTLE_BAND_MV = 0.1

STAGES = ("pairs", "cheap", "tight")

# Paths whose uncommitted changes a page names
SOURCES = ("ip", "layout", "bench", "signoff", "saruwb/measure.py")

# Each bench of the sign-off beside its copy as it ran before, at tt and at the
# extreme corner where the bias is slowest
PAIRS = [
    ("detector", "detector_present", "tt", "slope_min_mv_per_db"),
    ("main", "main_present", "tt", "gain_db"),
    ("main", "main_present", "ss_cold", "gain_db"),
    ("biaskick", "biaskick_present", "tt", "ring_ratio_max"),
    ("biaskick", "biaskick_present", "ss_cold", "ring_ratio_max"),
    ("iip3", "iip3_present", "tt", "iip3_dbm"),
    ("iip3", "iip3_present", "ss_cold", "iip3_dbm"),
]

class ReferenceError(Exception):
    """Raised when a run fails or its figures cannot be read."""


def report(message):
    print(message, flush=True)


# Runs

def simulate(configuration, bench, corner, out, samples=0, jobs=1):
    """Run one `signoff sim` and return its wall and processor seconds."""
    command = ["signoff", "sim", configuration, bench, "--corner", corner, "--samples", str(samples),
               "-j", str(jobs), "--out", str(out)]
    report(f"reference: {' '.join(command)}")
    shutil.rmtree(out, ignore_errors=True)
    out.parent.mkdir(parents=True, exist_ok=True)
    with open(f"{out}.log", "w") as log:
        started = time.monotonic()
        process = subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        wall = time.monotonic() - started
    process.returncode = os.waitstatus_to_exitcode(status)
    if process.returncode != 0:
        raise ReferenceError(f"signoff sim {bench} at {corner} failed, see {out}.log")
    timing = {"wall_s": wall, "cpu_s": usage.ru_utime + usage.ru_stime}
    (out / "timing.json").write_text(json.dumps(timing) + "\n")
    report(f"reference: {bench} at {corner} took {wall:.0f} s")
    return timing


def crossing_corners():
    with open(ROOT / CROSSINGS, "rb") as stream:
        specs = tomllib.load(stream)["spec"]
    return next(spec["corners"] for spec in specs if spec["name"] == "det_monotonic")


def run_pairs(folder, jobs, benches=None):
    def pair(entry):
        bench, present, corner, _ = entry
        with ThreadPoolExecutor(max_workers=2) as both:
            runs = [both.submit(simulate, SIGNOFF, bench, corner, folder / "pairs" / corner / bench),
                    both.submit(simulate, REFERENCE, present, corner, folder / "pairs" / corner / present)]
            for run in runs:
                run.result()

    with ThreadPoolExecutor(max_workers=max(1, jobs // 2)) as pool:
        list(pool.map(pair, [entry for entry in PAIRS if not benches or entry[0] in benches]))


def run_cheap(folder, jobs):
    runs = [(SIGNOFF, "tt", SAMPLES, max(1, jobs - 2)), (SIGNOFF, "ss_hot", 0, 1)]
    runs += [(CROSSINGS, corner, 0, 1) for corner in crossing_corners()]
    with ThreadPoolExecutor(max_workers=3) as pool:
        list(pool.map(lambda run: simulate(run[0], "detector", run[1], folder / "cheap" / run[1], run[2], run[3]),
                      runs))


def run_tight(folder, jobs):
    cheap = read_cheap(folder)
    sample = least(cheap["samples"])
    crossing = least(cheap["crossings"])
    report(f"reference: least slope of the cheaper bench at sample {sample} and at {crossing}")
    # A run with samples holds only the samples, so tt runs once more without them.
    runs = [("tt", "tt_samples", max(2, sample), jobs - 3), ("tt", "tt", 0, 1), ("ss_hot", "ss_hot", 0, 1),
            (crossing, crossing, 0, 1)]
    with ThreadPoolExecutor(max_workers=4) as pool:
        list(pool.map(lambda run: simulate(REFERENCE, "detector_tight", run[0], folder / "tight" / run[1],
                                           run[2], max(1, run[3])), runs))


# Readers

def read_figures(path, needed):
    try:
        return passwindow.read_figures(path, needed)
    except passwindow.WindowError as error:
        raise ReferenceError(str(error)) from None


def slopes(path):
    names = [f"slope_mv_per_db_{index}" for index in range(1, STEPS + 1)] + ["slope_min_mv_per_db"]
    figures = read_figures(path, names)
    return {"steps": [figures[name] for name in names[:-1]], "least": figures["slope_min_mv_per_db"]}


def post_log(run, bench, corner):
    return run / "spec" / bench / corner / "post.log"


def read_timing(run):
    try:
        return json.loads((run / "timing.json").read_text())
    except (OSError, ValueError) as error:
        raise ReferenceError(f"cannot read the timing of {run}: {error}") from None


def read_cheap(folder):
    cheap = folder / "cheap"
    samples = {index: slopes(post_log(cheap / "tt", "detector", f"tt_sample_{index}"))
               for index in range(1, SAMPLES + 1)}
    crossings = {corner: slopes(post_log(cheap / corner, "detector", corner)) for corner in crossing_corners()}
    return {"tt": slopes(post_log(cheap / "tt", "detector", "tt")),
            "ss_hot": slopes(post_log(cheap / "ss_hot", "detector", "ss_hot")),
            "samples": samples, "crossings": crossings}


def least(runs):
    return min(runs, key=lambda name: runs[name]["least"])


def read_comparison(folder):
    """Pair each tight reference run with the cheaper bench's run of the same corner or sample."""
    cheap = read_cheap(folder)
    tight = folder / "tight"
    sample = least(cheap["samples"])
    crossing = least(cheap["crossings"])
    rows = [("tt", cheap["tt"], slopes(post_log(tight / "tt", "detector_tight", "tt"))),
            ("ss_hot", cheap["ss_hot"], slopes(post_log(tight / "ss_hot", "detector_tight", "ss_hot"))),
            (f"tt, mismatch sample {sample}", cheap["samples"][sample],
             slopes(post_log(tight / "tt_samples", "detector_tight", f"tt_sample_{sample}"))),
            (crossing, cheap["crossings"][crossing], slopes(post_log(tight / crossing, "detector_tight", crossing)))]
    return rows, cheap


def settling(path):
    """Time from each tone step of a tight run until atest stays within the band of its level."""
    try:
        table = read_table(path, 2)
        time, atest = table[:, 0], table[:, 1] * 1e3
        times = []
        for index in range(STEPS + 1):
            start = TIGHT_START + index * TIGHT_DWELL
            stop = start + TIGHT_DWELL
            final = window_mean(time, atest, stop - TIGHT_DWELL / 4, stop)
            times.append(settle_time_in(time, atest, start, stop, final, SETTLE_BAND_MV, TIGHT_DWELL / 4, path))
    except MeasureError as error:
        raise ReferenceError(str(error)) from None
    return times


def read_settling(folder, rows):
    """Settling of the tight runs at tt, at ss_hot and at the crossing."""
    tight = folder / "tight"
    corners = ["tt", "ss_hot", rows[-1][0]]
    return {corner: settling(tight / corner / "spec" / "detector_tight" / corner / "atest.txt")
            for corner in corners}


def read_pairs(folder):
    pairs = []
    for bench, present, corner, figure in PAIRS:
        runs = folder / "pairs" / corner
        pairs.append({
            "bench": bench, "corner": corner, "figure": figure,
            "new": read_figures(post_log(runs / bench, bench, corner), [figure])[figure],
            "present": read_figures(post_log(runs / present, present, corner), [figure])[figure],
            "new_time": read_timing(runs / bench), "present_time": read_timing(runs / present),
        })
    return pairs


# Page

def page(rows, cheap, pairs, settle, circuit, command):
    today = datetime.date.today().isoformat()
    worst_step = max(abs(a - b) for _, new, tight in rows for a, b in zip(new["steps"], tight["steps"]))
    worst_least = max(abs(new["least"] - tight["least"]) for _, new, tight in rows)
    verdict = "within" if worst_least <= AGREEMENT else "outside"
    differences = [(abs(a - b), index, name) for name, new, tight in rows
                   for index, (a, b) in enumerate(zip(new["steps"], tight["steps"]))]
    _, worst_index, worst_name = max(differences)
    where = f" (step {worst_index + 1} at {worst_name})"
    beyond = sorted({index + 1 for difference, index, _ in differences if difference > AGREEMENT})
    if beyond:
        where += f". Steps {' and '.join(map(str, beyond))} differ by more than {AGREEMENT:g} mV/dB somewhere"
        if min(beyond) >= STEPS - 1:
            where += (", the top ones, where the 10 ps step under-reads the harmonics of a clipping buffer "
                      "(doc/design_notes.md, Detector bench too slow for CI on a slower machine)")
    detector = next(pair for pair in pairs if pair["bench"] == "detector")
    ratio = detector["present_time"]["wall_s"] / detector["new_time"]["wall_s"]
    lines = [
        "# saruwb detector bench against its reference",
        "",
        "The sign-off's detector bench (bench/detector.sp) holds each of the six tone levels for 40 ns on a fixed "
        "10 ps step, and its post extrapolates each level from its settling. Its reference is the bench as it stood "
        "at commit "
        f"{PRESENT_COMMIT}, with each level held for 160 ns, run on a fixed 2.5 ps step at a relative tolerance of "
        "1e-6 (bench/reference/detector_tight.sp). Both run on the same extracted core.",
        "",
        f"This page was written on {today} by `{command}`, the last step of `make detector-reference`, from the "
        "runs that it makes with `signoff sim` on the extracted core, the detector's on "
        f"{circuit['cheap']} (reference on {circuit['tight']}) and the side-by-side runs on {circuit['pairs']}. "
        "The cheaper bench ran at tt "
        f"with its {SAMPLES} mismatch samples, at ss_hot and at the detector's six crossings of "
        f"{CROSSINGS}, and the reference at tt, at ss_hot, at the mismatch sample and at the crossing where the "
        "cheaper bench reads the least slope, and at the samples before that one.",
        "",
        "## Slopes",
        "",
        "| Run | Bench | " + " | ".join(f"Step {index} (mV/dB)" for index in range(1, STEPS + 1))
        + " | Least (mV/dB) |",
        "|---|---|" + "---|" * (STEPS + 1),
    ]
    for name, new, tight in rows:
        for label, run in (("reference", tight), ("sign-off", new)):
            lines.append(f"| {name} | {label} | " + " | ".join(f"{value:.3f}" for value in run["steps"])
                         + f" | {run['least']:.3f} |")
        lines.append(f"| {name} | difference | "
                     + " | ".join(f"{a - b:+.3f}" for a, b in zip(new["steps"], tight["steps"]))
                     + f" | {new['least'] - tight['least']:+.3f} |")
    lines += [
        "",
        f"The least slopes differ by at most {worst_least:.3f} mV/dB, {verdict} the {AGREEMENT:g} mV/dB that the "
        f"cheaper bench must hold, and any one step by at most {worst_step:.3f} mV/dB{where}.",
        "",
        f"The cheaper bench's least slope over the {SAMPLES} samples at tt is "
        f"{min(run['least'] for run in cheap['samples'].values()):.3f} mV/dB and over the six crossings "
        f"{min(run['least'] for run in cheap['crossings'].values()):.3f} mV/dB.",
        "",
        "## Settling",
        "",
        f"Each level of the tight reference settles within {SETTLE_BAND_MV:g} mV of its reading after the tone "
        "steps to it, as below. The production test can use these times as its least wait at each level.",
        "",
        "| Run | " + " | ".join(f"Level {index} (ns)" for index in range(1, STEPS + 2)) + " |",
        "|---|" + "---|" * (STEPS + 1),
    ]
    for corner, times in settle.items():
        lines.append(f"| {corner} | " + " | ".join(f"{value * 1e9:.0f}" for value in times) + " |")
    lines += [
        "",
        "## Run time",
        "",
        f"Each bench of the sign-off ran beside its copy as it stood at commit {PRESENT_COMMIT} "
        "(bench/reference/), the two at once, with at most eight runs on the machine. The times are those of "
        "`signoff sim`, which extracts the core before it simulates.",
        "",
        "| Bench | Corner | Figure | Before | Now | Wall before (s) | Wall now (s) | Ratio |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for pair in pairs:
        before, now = pair["present_time"]["wall_s"], pair["new_time"]["wall_s"]
        lines.append(f"| {pair['bench']} | {pair['corner']} | {pair['figure']} | {pair['present']:.6g} "
                     f"| {pair['new']:.6g} | {before:.0f} | {now:.0f} | {before / now:.1f} |")
    lines += [
        "",
        f"The detector bench runs {ratio:.1f} times faster than before. The figures of the other benches are "
        "those that their rows judge.",
        "",
    ]
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m saruwb.reference")
    parser.add_argument("folder", type=Path, help="run folder, for example build/reference")
    parser.add_argument("--run", nargs="*", choices=["pairs", "cheap", "tight"],
                        help="run these stages first, every stage when none is named")
    parser.add_argument("--benches", nargs="+", choices=sorted({entry[0] for entry in PAIRS}),
                        help="run the side-by-side pairs of these benches only")
    parser.add_argument("--jobs", type=int, default=8)
    parser.add_argument("--page", type=Path, default=DOCUMENT)
    options = parser.parse_args(arguments)
    folder = options.folder.resolve()
    try:
        if options.run is not None:
            folder.mkdir(parents=True, exist_ok=True)
            stages = options.run or list(STAGES)
            record_circuit(folder, stages, SOURCES)
            if "pairs" in stages:
                run_pairs(folder, options.jobs, options.benches)
            if "cheap" in stages:
                run_cheap(folder, options.jobs)
            if "tight" in stages:
                run_tight(folder, options.jobs)
        circuit = read_circuit(folder, STAGES)
        rows, cheap = read_comparison(folder)
        pairs = read_pairs(folder)
        settle = read_settling(folder, rows)
    except (ReferenceError, CircuitError) as error:
        print(f"reference: error: {error}", file=sys.stderr)
        return 2

    command = f"python -m saruwb.reference {options.folder}"
    options.page.write_text(page(rows, cheap, pairs, settle, circuit, command))
    worst = max(abs(new["least"] - tight["least"]) for _, new, tight in rows)
    report(f"reference: least slopes within {worst:.3f} mV/dB of the reference; wrote {options.page}")
    return 0 if worst <= AGREEMENT else 1


if __name__ == "__main__":
    sys.exit(main())
