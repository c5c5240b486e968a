# saruwb receiver figures

import argparse
import datetime
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from saruwb import passwindow
from saruwb.runs import CircuitError, read_circuit, record_circuit
from saruwb.measure import (PASSBAND, MeasureError, band_mask, check_covered, dbm, decibels, read_number,
                            read_touchstone, read_traces, resolve_corner, supply_fault, tone_amplitudes)
from saruwb.model import core_lines, top_level

ROOT = Path(__file__).resolve().parents[1]
CONFIGURATION = "bench/receiver.toml"
LIMITS = ROOT / "signoff/saruwb.limits.toml"
DOCUMENT = ROOT / "doc/receiver.md"
TOP_LEVEL = ROOT / "ip/saruwb.spice"
CORE = ROOT / "ip/saruwb_core.spice"
BUFFER = ROOT / "ip/buffer.spice"
BUFFER_INSTANCE = "xbuffer"
SINK_DEVICE = "xm4"
LOAD_OHMS = 50.0

SIGNOFF_CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
BLOCKING_CORNERS = ("tt", "ss_cold")
BLOCKER_DBM = (-30, -20)

# Each process at its cold and hot ends, with its supply and resistors
PROCESS_ENDS = {"tt": ("tt_cold", "tt_hot"), "ss": ("ss_cold", "ss_hot"), "ff": ("ff_cold", "ff_hot")}
DELAY_CORNERS = SIGNOFF_CORNERS + ("tt_cold", "tt_hot")

PAD_FF = (0, 50, 100, 150, 200, 250, 300)
RETUNE_PAD_FF = (200, 300)
LG1_FACTORS = (0.90, 0.95, 1.00, 1.05, 1.10, 1.15, 1.20, 1.25, 1.30, 1.35, 1.40, 1.45, 1.50)
SPEED_OF_LIGHT = 299792458.0

# P1dB lies 1 dB below the gain of the lowest level, which must be within
# LINEAR_DB of the next one. Every reading up to P1dB, and the tone beside
# the blocker, must move less than DRIFT_DB from the window before.
COMPRESSION_DB = 1.0
LINEAR_DB = 0.1
DRIFT_DB = 0.05

STAGES = ("compression", "buffer", "blocking", "delay", "pad", "retune", "noise")

# Paths whose uncommitted changes a page names
SOURCES = ("ip", "layout", "bench", "saruwb")

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*")


class ReceiverError(Exception):
    """Raised when a run fails, a netlist cannot be read or a figure cannot be taken."""


def report(message):
    print(message, flush=True)


def note(message):
    """Report from a bench's post or command, apart from the figures that it prints."""
    print(message, file=sys.stderr, flush=True)


def spice_number(text):
    match = SPICE_NUMBER.fullmatch(text.strip().lower())
    if not match:
        raise ReceiverError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def spec_limit(name, bound):
    """Return a row's bound from the specification's limits."""
    try:
        with open(LIMITS, "rb") as stream:
            rows = tomllib.load(stream)["spec"]
        return float(next(row[bound] for row in rows if row["name"] == name))
    except (OSError, tomllib.TOMLDecodeError, KeyError, StopIteration, ValueError) as error:
        raise ReceiverError(f"cannot read the {bound} of row {name} from {LIMITS}: {error!r}") from None


def post_options(bench):
    """Read the options of a bench's post in the configuration, each as its list of numbers."""
    with open(ROOT / CONFIGURATION, "rb") as stream:
        benches = {entry["name"]: entry for entry in tomllib.load(stream)["bench"]}
    options, name = {}, None
    for word in benches[bench]["post"].split():
        if word.startswith("--"):
            name = word[2:]
            options[name] = []
        elif name is not None:
            try:
                options[name].append(float(word))
            except ValueError:
                name = None
    return options


def setting(options, name, bench):
    if not options.get(name):
        raise ReceiverError(f"the post of bench {bench} in {CONFIGURATION} gives no --{name}")
    return options[name] if name == "levels" else options[name][0]


# Netlists

def read_param(path, name):
    """Return the last value given to a top-level .param in a netlist."""
    value = None
    for line in Path(path).read_text(encoding="ascii").splitlines():
        words = line.split()
        if words and words[0].lower() == ".param":
            for assignment in re.findall(r"(\w+)\s*=\s*(\S+)", line):
                if assignment[0].lower() == name:
                    value = spice_number(assignment[1])
    if value is None:
        raise ReceiverError(f"{path} gives no .param {name}")
    return value


def lg1_values(path=TOP_LEVEL):
    """Lg1's steps for the retune, as fractions of the netlist's value."""
    nominal = read_param(path, "l_lg1")
    return nominal, [round(nominal * factor * 1e9, 4) for factor in LG1_FACTORS]


def instance_line(path, subcircuit, instance):
    """Return the words of one instance inside one .subckt of a netlist."""
    inside = False
    for line in Path(path).read_text(encoding="ascii").splitlines():
        words = line.split("$", 1)[0].split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1].lower() == subcircuit
        elif keyword == ".ends":
            inside = False
        elif inside and keyword == instance:
            return words
    raise ReceiverError(f"{path} holds no {instance} in .subckt {subcircuit}")


def subcircuit_ports(path, subcircuit):
    for line in Path(path).read_text(encoding="ascii").splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == subcircuit:
            return [word.lower() for word in words[2:] if "=" not in word]
    raise ReceiverError(f"{path} holds no .subckt {subcircuit}")


def geometry(words):
    return {key.lower(): spice_number(value) for key, value in (word.split("=", 1) for word in words if "=" in word)}


@dataclass
class Sink:
    """The buffer's current sink as drawn, and its fingers in a netlist."""
    model: str
    width_um: float
    length_um: float
    gate: str
    source: str
    instances: list = field(default_factory=list)


def sink_in_schematic(buffer=BUFFER, core=CORE):
    """Read M4 from the buffer's schematic, with its gate and source on the core's nets."""
    words = instance_line(buffer, "buffer", SINK_DEVICE)
    terminals = [word.lower() for word in words[1:] if "=" not in word]
    if len(terminals) != 5:
        raise ReceiverError(f"{buffer}: {SINK_DEVICE} should name four terminals and a model")
    _, gate, source, _, model = terminals
    sizes = geometry(words[1:])

    # Map the buffer's ports to the nets of the core
    ports = subcircuit_ports(buffer, "buffer")
    placed = instance_line(core, "saruwb_core", BUFFER_INSTANCE)
    nets = [word.lower() for word in placed[1:] if "=" not in word][:-1]
    if len(nets) != len(ports):
        raise ReceiverError(f"{core}: {BUFFER_INSTANCE} has {len(nets)} nets for the buffer's {len(ports)} ports")
    to_core = dict(zip(ports, nets))
    if gate not in to_core or source not in to_core:
        raise ReceiverError(f"{buffer}: {SINK_DEVICE}'s gate {gate} and source {source} must be ports of the buffer")
    return Sink(model=model, width_um=sizes["w"], length_um=sizes["l"], gate=to_core[gate], source=to_core[source])


def sink_in_netlist(path, sink):
    """Find M4's fingers in a flat netlist of saruwb_core, by their gate, source and size."""
    groups = {}
    for _, words in core_lines(Path(path).read_text(encoding="ascii").splitlines()):
        keyword = words[0].lower()
        if not keyword.startswith("x") or len(words) < 6 or words[5].lower() != sink.model:
            continue
        drain, gate, source = (word.lower() for word in words[1:4])
        sizes = geometry(words[6:])
        if gate != sink.gate or sink.source not in (drain, source) or not math.isclose(sizes["l"], sink.length_um):
            continue

        # Group the fingers by the net on their other side, the extractor's order of drain and source being free
        other = source if drain == sink.source else drain
        if other in (gate, sink.source):
            continue
        group = groups.setdefault(other, {"instances": [], "width": 0.0})
        group["instances"].append(keyword)
        group["width"] += sizes["w"]
    matches = [(net, group) for net, group in groups.items()
               if math.isclose(group["width"], sink.width_um, rel_tol=1e-3)]
    if len(matches) != 1:
        found = ", ".join(f"{len(group['instances'])} on {net} ({group['width']:g} um)"
                          for net, group in groups.items())
        raise ReceiverError(f"{path}: expected one group of {sink.model} with gate {sink.gate} and "
                            f"{sink.width_um:g} um in all, found {len(matches)} among: {found or 'none'}")
    sink.instances = matches[0][1]["instances"]
    return sink


# Bench posts

def source_peak(level_dbm, rs):
    return math.sqrt(8 * rs * 1e-3 * 10 ** (level_dbm / 10))


def transducer_gain_db(amplitude, peak, rs, rl):
    return 10 * math.log10(4 * rs * amplitude ** 2 / (rl * peak ** 2))


def swept_parameters():
    """Figures naming the run's --at settings, so that the reader can tell the runs of a sweep apart."""
    settings = {"PAD_C": ("pad_c_ff", 1e15), "L_LG1": ("l_lg1_nh", 1e9), "BLOCKER": ("blocker", 1.0),
                "BLOCKER_DBM": ("blocker_dbm", 1.0)}
    figures = []
    for key, (name, scale) in settings.items():
        value = os.environ.get(f"SIGNOFF_{key}")
        if value is not None:
            try:
                figures.append((name, spice_number(value) * scale))
            except ReceiverError as error:
                raise MeasureError(f"SIGNOFF_{key}: {error}") from None
    return figures


def compression_point(levels, gains):
    """Interpolate the input level where the gain falls 1 dB below that of the lowest level."""
    if abs(gains[1] - gains[0]) > LINEAR_DB:
        raise MeasureError(f"the gain moves {gains[1] - gains[0]:+.3f} dB between the two lowest levels, "
                           f"more than {LINEAR_DB:g} dB, so the lowest level is not small-signal")
    target = gains[0] - COMPRESSION_DB
    below = np.nonzero(np.array(gains) <= target)[0]
    if below.size == 0:
        raise MeasureError(f"the gain falls only {gains[0] - min(gains):.3f} dB up to {levels[-1]:g} dBm")
    index = below[0]
    fraction = (gains[index - 1] - target) / (gains[index - 1] - gains[index])
    return levels[index - 1] + fraction * (levels[index] - levels[index - 1]), index


def measure_compression(options):
    path = options.file
    time, (rfout,) = read_traces(path, 1)
    note(f"compression: read {len(time)} samples from {time[0]:g} to {time[-1]:g} s in {path}")
    levels = options.levels
    if len(levels) < 3 or np.any(np.diff(levels) <= 0):
        raise MeasureError("compression needs three or more rising levels")
    if not 0 < 2 * options.read <= options.dwell:
        raise MeasureError("the reading window must fit twice in a step")

    # Read the tone over whole periods at the end of each step, and over the window before
    gains, drifts, amplitudes = [], [], []
    for index, level in enumerate(levels):
        stop = (index + 1) * options.dwell
        start = stop - options.read
        check_covered(time, start - options.read, stop, path, f"level {index + 1}")
        amplitude = tone_amplitudes(time, rfout, start, stop, [options.freq])[0]
        earlier = tone_amplitudes(time, rfout, start - options.read, start, [options.freq])[0]
        peak = source_peak(level, options.rs)
        gains.append(transducer_gain_db(amplitude, peak, options.rs, options.rl))
        drifts.append(20 * math.log10(amplitude / earlier))
        amplitudes.append(amplitude)
        note(f"compression: {level:g} dBm in, {amplitude * 1e3:.3f} mV out, gain {gains[-1]:.3f} dB, "
               f"moved {drifts[-1]:+.4f} dB over the last window")

    point, index = compression_point(levels, gains)
    drift = max(abs(value) for value in drifts[:index + 1])
    if drift > DRIFT_DB:
        raise MeasureError(f"a level up to {levels[index]:g} dBm still moves {drift:.3f} dB over its last window, "
                           f"more than {DRIFT_DB:g} dB")

    # Take the output's peaks at the top level, where the buffer clips
    stop = len(levels) * options.dwell
    inside = (time >= stop - options.read) & (time <= stop)
    figures = [(f"gain_db_{index + 1}", gain) for index, gain in enumerate(gains)]
    figures += [
        ("small_signal_gain_db", gains[0]),
        ("p1db_dbm", point),
        ("op1db_dbm", point + gains[0] - COMPRESSION_DB),
        ("drift_max_db", drift),
        ("top_dbm", levels[-1]),
        ("top_out_dbm", dbm(amplitudes[-1], options.rl)),
        ("swing_low_mv", -rfout[inside].min() * 1e3),
        ("swing_high_mv", rfout[inside].max() * 1e3),
    ]
    return figures


def measure_blocking(options):
    path = options.file
    time, (rfout,) = read_traces(path, 1)
    note(f"blocking: read {len(time)} samples from {time[0]:g} to {time[-1]:g} s in {path}")
    check_covered(time, options.start, options.stop, path, "tone")
    frequencies = [options.freq, options.blocker_freq]
    middle = (options.start + options.stop) / 2
    tone, blocker = tone_amplitudes(time, rfout, options.start, options.stop, frequencies)
    first = tone_amplitudes(time, rfout, options.start, middle, frequencies)[0]
    second = tone_amplitudes(time, rfout, middle, options.stop, frequencies)[0]
    drift = 20 * math.log10(second / first)
    note(f"blocking: tone {tone * 1e3:.4f} mV, blocker {blocker * 1e3:.4f} mV at rfout, "
           f"the tone moving {drift:+.4f} dB from the first half of the window to the second")
    if abs(drift) > DRIFT_DB:
        raise MeasureError(f"the tone still moves {drift:+.3f} dB over its window, more than {DRIFT_DB:g} dB")
    inside = (time >= options.start) & (time <= options.stop)
    figures = swept_parameters() + [
        ("tone_gain_db", transducer_gain_db(tone, options.source_peak, options.rs, options.rl)),
        ("tone_out_mv", tone * 1e3),
        ("tone_drift_db", drift),
        ("swing_low_mv", -rfout[inside].min() * 1e3),
    ]
    if blocker > 0:
        figures.append(("blocker_out_dbm", dbm(blocker, options.rl)))
    return figures


def group_delay(network):
    """Return -d(phase of S21)/d(omega) at each point, in s."""
    phase = np.unwrap(np.angle(network.s[:, 1, 0]))
    return -np.gradient(phase, 2 * np.pi * network.f)


def measure_sparam(options):
    path = options.file
    network = read_touchstone(path)
    frequency = network.f
    note(f"sparam: read {len(frequency)} points from {frequency[0]:g} to {frequency[-1]:g} Hz in {path}")
    passband = band_mask(frequency, PASSBAND, path)
    at = np.flatnonzero(np.isclose(frequency, options.delay_at, rtol=1e-6, atol=0))
    if at.size != 1 or at[0] in (0, len(frequency) - 1):
        raise MeasureError(f"{path} has no inner point at {options.delay_at / 1e9:g} GHz")
    delay = group_delay(network) * 1e12
    band = delay[passband]
    return swept_parameters() + [
        ("s11_max_db", decibels(network.s[passband, 0, 0]).max()),
        ("s21_min_db", decibels(network.s[passband, 1, 0]).min()),
        ("s21_at_db", decibels(network.s[at[0], 1, 0])),
        ("gd_at_ps", delay[at[0]]),
        ("gd_min_ps", band.min()),
        ("gd_max_ps", band.max()),
        ("gd_spread_ps", band.max() - band.min()),
    ]


def publish(figures):
    for name, value in figures:
        if not math.isfinite(value):
            raise MeasureError(f"{name} is {value}, not a finite number")
    for name, value in figures:
        print(f"{name} = {float(value):.6g}")


def post(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m saruwb.receiver")
    commands = parser.add_subparsers(dest="command", required=True)

    def command(name, measure):
        sub = commands.add_parser(name)
        sub.set_defaults(measure=measure)
        sub.add_argument("file")
        sub.add_argument("--supply", required=True, help="file holding the supply current in A")
        sub.add_argument("--corner", help="corner name, default $SIGNOFF_CORNER")
        sub.add_argument("--rs", type=float, default=50.0)
        sub.add_argument("--rl", type=float, default=50.0)
        return sub

    compression = command("compression", measure_compression)
    compression.add_argument("--freq", type=float, required=True)
    compression.add_argument("--dwell", type=float, required=True, help="time of each level, in s")
    compression.add_argument("--read", type=float, required=True, help="reading window at the end of a level, in s")
    compression.add_argument("--levels", type=float, nargs="+", required=True, help="available tone power in dBm")

    blocking = command("blocking", measure_blocking)
    blocking.add_argument("--freq", type=float, required=True)
    blocking.add_argument("--blocker-freq", type=float, required=True)
    blocking.add_argument("--from", dest="start", type=float, required=True)
    blocking.add_argument("--to", dest="stop", type=float, required=True)
    blocking.add_argument("--source-peak", type=float, required=True, help="tone's open-circuit peak, in V")

    sparam = command("sparam", measure_sparam)
    sparam.add_argument("--delay-at", type=float, required=True, help="frequency of the group delay figure, in Hz")

    options = parser.parse_args(arguments)
    try:
        # Withhold every figure while the bias is dead or running away
        corner = resolve_corner(options.corner)
        current = read_number(options.supply)
        fault = supply_fault(current, corner)
        if fault:
            raise MeasureError(f"figures withheld, {fault}")
        figures = [("idd_ma", current * 1e3)] + options.measure(options)
        publish(figures)
    except (MeasureError, ReceiverError) as error:
        print(f"{options.command}: error: {error}", file=sys.stderr)
        return 2
    return 0


# Buffer bench

def run_ngspice(deck, folder, name):
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck)
    note(f"buffer: running ngspice on {path}")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    output = result.stdout + result.stderr
    (Path(folder) / f"{name}.log").write_text(output)
    if result.returncode != 0 or re.search(r"^\s*error\b|simulation interrupted|doAnalyses", output,
                                           re.IGNORECASE | re.MULTILINE):
        raise ReceiverError(f"ngspice failed on {path}, see {name}.log")


def buffer_deck(deck, header, netlist, top, probes):
    """Place the configured netlist in the deck, and read the sink's fingers after its operating point."""
    lines = Path(deck).read_text(encoding="ascii").splitlines()
    body = [line for line in lines[1:] if not line.lower().startswith((".include", ".end"))
            or line.lower().startswith((".endc", ".ends"))]
    total = " + ".join(f"abs({probe})" for probe in probes)
    return "\n".join([
        lines[0], f".include {header}", f".include {netlist}", f".include {top}", *body,
        ".control", f"let sink = {total}", "echo $&sink > sink.txt",
        *(f"let finger{index} = {probe}" for index, probe in enumerate(probes)),
        "print " + " ".join(f"finger{index}" for index in range(len(probes))) + " > fingers.txt",
        ".endc", ".end", ""])


def read_fingers(path, count):
    values = read_figures(path, [f"finger{index}" for index in range(count)])
    currents = [values[f"finger{index}"] for index in range(count)]
    if not (all(value > 0 for value in currents) or all(value < 0 for value in currents)):
        raise ReceiverError(f"{path}: the sink's fingers do not all carry current the same way: {currents}")
    return currents


def buffer_bench(options):
    header, netlist, folder = (os.environ.get(f"SIGNOFF_{name}") for name in ("HEADER", "NETLIST", "DIR"))
    if not (header and netlist and folder):
        raise ReceiverError("the buffer bench runs under signoff, with SIGNOFF_HEADER, SIGNOFF_NETLIST and "
                            "SIGNOFF_DIR set")
    sink = sink_in_netlist(netlist, sink_in_schematic())
    note(f"buffer: {SINK_DEVICE} of {BUFFER.relative_to(ROOT)} is {len(sink.instances)} fingers in {netlist}: "
           f"{' '.join(sink.instances)}")
    probes = [f"@m.x1.xcore.{instance}.m{sink.model}[id]" for instance in sink.instances]
    deck = buffer_deck(ROOT / options.deck, header, netlist, top_level(folder), probes)
    try:
        run_ngspice(deck, folder, "buffer")
        corner = resolve_corner(None)
        current = read_number(Path(folder) / "supply.txt")
        fault = supply_fault(current, corner)
        sink_current = read_number(Path(folder) / "sink.txt")
    except MeasureError as error:
        raise ReceiverError(str(error)) from None
    if fault:
        raise ReceiverError(f"figures withheld, {fault}")
    read_fingers(Path(folder) / "fingers.txt", len(probes))
    clip = sink_current * LOAD_OHMS
    return [("idd_ma", current * 1e3), ("sink_fingers", len(probes)), ("sink_ma", sink_current * 1e3),
            ("clip_mv", clip * 1e3), ("clip_dbm", dbm(clip, LOAD_OHMS))]


# Runs

@dataclass
class Run:
    bench: str
    corner: str
    out: Path
    at: list = field(default_factory=list)


def simulate(run):
    """Run one `signoff sim` and record its wall time."""
    command = ["signoff", "sim", CONFIGURATION, run.bench, "--corner", run.corner, "--samples", "0", "-j", "1"]
    for setting in run.at:
        command += ["--at", setting]
    command += ["--out", str(run.out)]
    report(f"receiver: {' '.join(command)}")
    shutil.rmtree(run.out, ignore_errors=True)
    run.out.parent.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()
    with open(f"{run.out}.log", "w") as log:
        result = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    wall = time.monotonic() - started
    if result.returncode != 0:
        raise ReceiverError(f"signoff sim {run.bench} at {run.corner} failed, see {run.out}.log")
    (run.out / "timing.json").write_text(json.dumps({"wall_s": wall, "bench": run.bench, "corner": run.corner,
                                                     "at": run.at}) + "\n")
    report(f"receiver: {run.bench} at {run.corner} took {wall:.0f} s")
    return wall


def pad_setting(values):
    return "pad_c=" + ",".join(f"{value}f" for value in values)


def planned_runs(folder, stages):
    runs = []
    if "compression" in stages:
        runs += [Run("compression", corner, folder / "compression" / corner) for corner in SIGNOFF_CORNERS]
    if "buffer" in stages:
        runs += [Run("buffer", corner, folder / "buffer" / corner) for corner in SIGNOFF_CORNERS]
    if "blocking" in stages:
        for corner in BLOCKING_CORNERS:
            runs.append(Run("blocking", corner, folder / "blocking" / corner / "alone", ["blocker=0"]))
            runs.append(Run("blocking", corner, folder / "blocking" / corner / "blocked",
                            ["blocker_dbm=" + ",".join(str(level) for level in BLOCKER_DBM)]))
    if "delay" in stages:
        runs += [Run("sparam", corner, folder / "delay" / corner) for corner in DELAY_CORNERS]
    if "pad" in stages:
        runs += [Run("sparam", corner, folder / "pad" / corner, [pad_setting(PAD_FF)]) for corner in SIGNOFF_CORNERS]
    if "retune" in stages:
        _, values = lg1_values()
        lg1 = "l_lg1=" + ",".join(f"{value:g}n" for value in values)
        runs += [Run("sparam", corner, folder / "retune" / f"pad_{pad}" / corner, [pad_setting([pad]), lg1])
                 for pad in RETUNE_PAD_FF for corner in SIGNOFF_CORNERS]
    return runs


def noise_runs(folder, retune):
    """Noise at the nominal Lg1 without a pad, and at each pad with its best Lg1."""
    nominal, _ = lg1_values()
    settings = [("pad_0", 0, nominal * 1e9)] + [(f"pad_{pad}", pad, retune[pad]["best"]) for pad in RETUNE_PAD_FF]
    return [Run("noise", corner, folder / "noise" / name / corner, [pad_setting([pad]), f"l_lg1={lg1:g}n"])
            for name, pad, lg1 in settings for corner in SIGNOFF_CORNERS]


def run_all(runs, jobs):
    """Run every simulation, at most jobs at once, and fail after all have ended if any failed."""
    failures = []

    def attempt(run):
        try:
            simulate(run)
        except ReceiverError as error:
            report(f"receiver: {error}")
            failures.append(str(error))

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        list(pool.map(attempt, runs))
    if failures:
        raise ReceiverError(f"{len(failures)} of {len(runs)} runs failed: " + "; ".join(failures))


# Readers

def read_figures(path, needed):
    try:
        return passwindow.read_figures(path, needed)
    except passwindow.WindowError as error:
        raise ReceiverError(str(error)) from None


def swept_posts(out, bench, needed, log="post.log"):
    """Every run of a sweep in one folder, with its figures."""
    paths = sorted((out / "spec" / bench).glob(f"*/{log}"))
    if not paths:
        raise ReceiverError(f"{out / 'spec' / bench} holds no runs")
    return [read_figures(path, needed) for path in paths]


def single_post(out, bench, needed, log="post.log"):
    posts = swept_posts(out, bench, needed, log)
    if len(posts) != 1:
        raise ReceiverError(f"{out / 'spec' / bench} holds {len(posts)} runs, not one")
    return posts[0]


def pick(posts, name, value, where):
    chosen = [figures for figures in posts if math.isclose(figures[name], value, rel_tol=1e-6, abs_tol=1e-9)]
    if len(chosen) != 1:
        raise ReceiverError(f"{where} holds {len(chosen)} runs with {name} = {value:g}, not one")
    return chosen[0]


def read_compression(folder):
    needed = ["small_signal_gain_db", "p1db_dbm", "op1db_dbm", "drift_max_db", "top_dbm", "top_out_dbm",
              "swing_low_mv", "swing_high_mv"]
    return {corner: single_post(folder / "compression" / corner, "compression", needed)
            for corner in SIGNOFF_CORNERS}


def read_buffer(folder):
    needed = ["sink_fingers", "sink_ma", "clip_mv", "clip_dbm"]
    return {corner: single_post(folder / "buffer" / corner, "buffer", needed, log="command.log")
            for corner in SIGNOFF_CORNERS}


def read_blocking(folder):
    rows = {}
    for corner in BLOCKING_CORNERS:
        alone = swept_posts(folder / "blocking" / corner / "alone", "blocking", ["blocker", "tone_gain_db"])
        if len(alone) != 1 or alone[0]["blocker"] != 0:
            raise ReceiverError(f"{folder / 'blocking' / corner / 'alone'} must hold one run with the blocker off")
        blocked = swept_posts(folder / "blocking" / corner / "blocked", "blocking",
                              ["blocker_dbm", "tone_gain_db", "swing_low_mv"])
        where = folder / "blocking" / corner / "blocked"
        rows[corner] = {"alone_db": alone[0]["tone_gain_db"],
                        "blocked": {level: pick(blocked, "blocker_dbm", level, where) for level in BLOCKER_DBM}}
    return rows


SPARAM_FIGURES = ["s11_max_db", "s21_min_db", "s21_at_db", "gd_at_ps", "gd_min_ps", "gd_max_ps", "gd_spread_ps"]


def read_delay(folder):
    runs = {corner: single_post(folder / "delay" / corner, "sparam", SPARAM_FIGURES) for corner in DELAY_CORNERS}
    networks = {}
    for corner in DELAY_CORNERS:
        try:
            networks[corner] = read_touchstone(folder / "delay" / corner / "spec/sparam" / corner / "sparam.s2p")
        except MeasureError as error:
            raise ReceiverError(str(error)) from None
    ends = {}
    for process, (cold, hot) in PROCESS_ENDS.items():
        if not np.array_equal(networks[cold].f, networks[hot].f):
            raise ReceiverError(f"the delay runs at {cold} and {hot} do not share their frequencies")
        passband = band_mask(networks[cold].f, PASSBAND, cold)
        change = (group_delay(networks[hot]) - group_delay(networks[cold]))[passband] * 1e12
        worst = change[np.argmax(np.abs(change))]
        at = runs[hot]["gd_at_ps"] - runs[cold]["gd_at_ps"]
        ends[process] = {"cold": runs[cold]["gd_at_ps"], "hot": runs[hot]["gd_at_ps"], "change_ps": at,
                         "band_change_ps": worst}
    return runs, ends


def read_pad(folder):
    table = {}
    for corner in SIGNOFF_CORNERS:
        out = folder / "pad" / corner
        posts = swept_posts(out, "sparam", ["pad_c_ff"] + SPARAM_FIGURES)
        table[corner] = {pad: pick(posts, "pad_c_ff", pad, out) for pad in PAD_FF}
    return table


def pad_limit(rows, limit):
    """Largest pad of the list that holds S11 with every smaller one, and the interpolated crossing."""
    held = None
    for pad in PAD_FF:
        if rows[pad]["s11_max_db"] > limit:
            break
        held = pad
    if held is None or held == PAD_FF[-1]:
        return held, None
    above = PAD_FF[PAD_FF.index(held) + 1]
    low, high = rows[held]["s11_max_db"], rows[above]["s11_max_db"]
    return held, held + (limit - low) / (high - low) * (above - held)


def read_retune(folder):
    nominal, values = lg1_values()
    retune = {}
    for pad in RETUNE_PAD_FF:
        sweeps = {}
        for corner in SIGNOFF_CORNERS:
            out = folder / "retune" / f"pad_{pad}" / corner
            posts = swept_posts(out, "sparam", ["pad_c_ff", "l_lg1_nh"] + SPARAM_FIGURES)
            if any(not math.isclose(figures["pad_c_ff"], pad) for figures in posts):
                raise ReceiverError(f"{out} holds a run with another pad than {pad} fF")
            sweeps[corner] = (out, posts)
        steps = []
        for value in values:
            corners = {corner: pick(posts, "l_lg1_nh", value, out) for corner, (out, posts) in sweeps.items()}
            worst = max(corners, key=lambda corner: corners[corner]["s11_max_db"])
            steps.append({"lg1_nh": value, "corners": corners, "worst_corner": worst,
                          "s11_worst_db": corners[worst]["s11_max_db"],
                          "s21_least_db": min(figures["s21_min_db"] for figures in corners.values())})
        best = min(steps, key=lambda step: step["s11_worst_db"])
        retune[pad] = {"steps": steps, "best": best["lg1_nh"], "best_step": best}
    return nominal, retune


def read_noise(folder, retune):
    """Read the noise runs, each of which must have run at the pad and Lg1 that the retune gives now."""
    noise = {}
    for run in noise_runs(folder, retune):
        try:
            settings = json.loads((run.out / "timing.json").read_text())["at"]
        except (OSError, ValueError, KeyError) as error:
            raise ReceiverError(f"cannot read the settings of {run.out}: {error}") from None
        if settings != run.at:
            raise ReceiverError(f"{run.out} ran at {' '.join(settings)}, not at {' '.join(run.at)}")
        figure = single_post(run.out, "noise", ["nf_max_db"])["nf_max_db"]
        noise.setdefault(run.out.parent.name, {})[run.corner] = figure
    return noise


def read_timing(folder):
    timings = []
    for path in sorted(folder.rglob("timing.json")):
        try:
            timings.append(json.loads(path.read_text()))
        except (OSError, ValueError) as error:
            raise ReceiverError(f"cannot read {path}: {error}") from None
    if not timings:
        raise ReceiverError(f"{folder} holds no timed runs")
    return timings


# Circuit of the runs

def circuit_words(circuit):
    commits = sorted(set(circuit.values()))
    if len(commits) == 1:
        return f"on {commits[0]}"
    return "on " + "; ".join(f"{stage} on {circuit[stage]}" for stage in STAGES)


# Page

def sim(bench, at=""):
    return f"`signoff sim {CONFIGURATION} {bench} --corner C{at}`"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return lines


def millimetres(picoseconds):
    return picoseconds * 1e-12 * SPEED_OF_LIGHT * 1e3


def listing(words):
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def page(figures, circuit, command):
    compression, buffer, blocking = figures["compression"], figures["buffer"], figures["blocking"]
    delay, ends, pads = figures["delay"], figures["ends"], figures["pad"]
    nominal, retune, noise = figures["nominal"], figures["retune"], figures["noise"]
    s11_limit, nf_limit = figures["s11_limit_db"], figures["nf_limit_db"]
    timings = figures["timing"]
    today = datetime.date.today().isoformat()
    stepping = post_options("compression")
    levels, dwell, read, frequency = (setting(stepping, name, "compression")
                                      for name in ("levels", "dwell", "read", "freq"))
    step = levels[1] - levels[0]
    top = levels[-1]
    window = post_options("blocking")
    start, stop, peak, tone, blocker = (setting(window, name, "blocking")
                                        for name in ("from", "to", "source-peak", "freq", "blocker-freq"))
    common = math.gcd(round(tone), round(blocker))
    tone_dbm = 10 * math.log10(peak ** 2 / (8 * 50.0) / 1e-3)
    lines = [
        "# saruwb receiver figures",
        "",
        "saruwb is the first stage of a UWB ranging radio's receiver. This page gives the figures that a radio team "
        "needs for its link budget and its ranging error and that no row of the specification holds: the input "
        "compression at 4 GHz, the output clipping level, the gain lost beside a 5.8 GHz blocker, the group delay "
        "and its drift over temperature, and the pad capacitance that the input match can carry.",
        "",
        f"This page was written on {today} by `{command}`, the last step of `make receiver`. Every figure comes "
        f"from `signoff sim {CONFIGURATION} BENCH --corner C` on the extracted core, which is the saruwb_core cell "
        "extracted by Magic from the drawn layout with its parasitic capacitances, placed between the coils and "
        f"leads of ip/saruwb.spice. The runs were made {circuit_words(circuit)}. The decks are in bench/receiver/, "
        "and each section below names its bench and its runs. The corners are the five sign-off corners and, for "
        "the group delay only, tt at -40 C and 85 C (tt_cold and tt_hot). After a change to the circuit, run "
        "`make receiver` again to regenerate the page.",
        "",
        "## Compression",
        "",
        "A 4 GHz tone from a 50 ohm source drives rfin, with rfout loaded by 50 ohm and TEST low. It starts from the "
        f"operating point at {levels[0]:g} dBm available and rises in {step:g} dB steps every {dwell * 1e9:g} ns to "
        f"{top:g} dBm. The gain of each step is read from the tone's amplitude over the last {read * 1e9:g} ns of the "
        f"step, {read * frequency:g} whole periods. The input P1dB is the available input power at which the gain is "
        f"1 dB below its value at {levels[0]:g} dBm, interpolated between "
        "the two steps around it, and the output P1dB is the power delivered to the load there. The runs are "
        f"{sim('compression')}, and S21 at 4 GHz comes from the group delay runs below for comparison.",
        "",
    ]
    lines += table(["Corner", f"Gain at {levels[0]:g} dBm (dB)", "S21 at 4 GHz (dB)", "Input P1dB (dBm)",
                    "Output P1dB (dBm)"],
                   [[corner, f"{values['small_signal_gain_db']:.2f}", f"{delay[corner]['s21_at_db']:.2f}",
                     f"{values['p1db_dbm']:.1f}", f"{values['op1db_dbm']:.1f}"]
                    for corner, values in compression.items()])
    drift = max(values["drift_max_db"] for values in compression.values())
    lines += [
        "",
        f"Up to the step past P1dB, every reading is within {drift:.3f} dB of the {read * 1e9:g} ns before it, so "
        "the steps "
        "are settled.",
        "",
        "## Output clipping",
        "",
        "The buffer is a class-A source follower. Its sink, M4, carries a fixed current, so rfout can swing down "
        "only until the 50 ohm load draws all of it, at a peak of I(M4) x 50 ohm. The buffer bench reads I(M4) at "
        "the operating point of the extracted core. Because the extractor renumbers the devices, the bench finds "
        "M4's fingers in the configured netlist by the model, gate, source, length and total width of xm4 in "
        f"ip/buffer.spice, and sums their drain currents ({sim('buffer')}, deck bench/receiver/buffer.sp). The "
        f"measured peaks are those of rfout over the last {read * 1e9:g} ns of the {top:g} dBm step of the "
        "compression runs, "
        "where the gain is far compressed. Each dBm figure is the power of a sine of that peak into 50 ohm.",
        "",
    ]
    rows = []
    for corner in SIGNOFF_CORNERS:
        sink, run = buffer[corner], compression[corner]
        rows.append([corner, f"{sink['sink_ma']:.2f}", f"{sink['clip_mv']:.0f}", f"{sink['clip_dbm']:.1f}",
                     f"{run['swing_low_mv']:.0f}", f"{dbm(run['swing_low_mv'] * 1e-3, LOAD_OHMS):.1f}",
                     f"{run['swing_high_mv']:.0f}", f"{run['top_out_dbm']:.1f}"])
    lines += table(["Corner", "I(M4) (mA)", "I(M4) x 50 ohm (mV)", "I(M4) x 50 ohm (dBm)", "Measured low peak (mV)",
                    "Measured low peak (dBm)", "Measured high peak (mV)", f"Tone out at {top:g} dBm in (dBm)"], rows)
    lines += [
        "",
        "## Blocking",
        "",
        f"A {tone_dbm:.0f} dBm tone at 4 GHz and a blocker at 5.8 GHz are summed in the 50 ohm source, both from the "
        f"operating point. The tone's output amplitude is read from {start * 1e9:g} to {stop * 1e9:g} ns of the "
        f"transient, {(stop - start) * common:g} whole common periods of the two frequencies. The gain loss is "
        "the tone's gain without the blocker less its gain beside it. In "
        f"every run the tone's reading moves less than {DRIFT_DB:g} dB from the first half of the window to the "
        f"second. The runs are {sim('blocking', ' --at blocker=0')} and "
        f"{sim('blocking', ' --at blocker_dbm=' + ','.join(str(level) for level in BLOCKER_DBM))}.",
        "",
    ]
    rows = []
    for corner, row in blocking.items():
        losses = [row["alone_db"] - row["blocked"][level]["tone_gain_db"] for level in BLOCKER_DBM]
        rows.append([corner, f"{row['alone_db']:.2f}"] + [f"{loss:.2f}" for loss in losses]
                    + [f"{row['blocked'][BLOCKER_DBM[-1]]['swing_low_mv']:.0f}"])
    lines += table(["Corner", "Tone gain without blocker (dB)"]
                   + [f"Gain loss, blocker at {level} dBm (dB)" for level in BLOCKER_DBM]
                   + [f"rfout low peak, blocker at {BLOCKER_DBM[-1]} dBm (mV)"], rows)
    lines += [
        "",
        "## Group delay",
        "",
        "The group delay is -d(phase of S21)/d(omega), taken by central differences from the S-parameters on a "
        f"10 MHz grid from 2.5 to 5.5 GHz, with no pad capacitance. The runs are {sim('sparam')}. The spread is "
        "the greatest less the least group delay from 3.0 to 5.0 GHz.",
        "",
    ]
    lines += table(["Corner", "At 4 GHz (ps)", "Least, 3.0 to 5.0 GHz (ps)", "Greatest (ps)", "Spread (ps)"],
                   [[corner, f"{delay[corner]['gd_at_ps']:.1f}", f"{delay[corner]['gd_min_ps']:.1f}",
                     f"{delay[corner]['gd_max_ps']:.1f}", f"{delay[corner]['gd_spread_ps']:.1f}"]
                    for corner in SIGNOFF_CORNERS])
    lines += [
        "",
        "The group delay moves from -40 C to 85 C as below. tt runs at 1.80 V with typical resistors and MIM, ss at "
        "1.71 V with high ones and ff at 1.89 V with low ones. If you calibrate the radio's delay at one "
        "temperature, the change reads as distance, c times the delay change (10 ps is 3.0 mm). The last two "
        "columns give the change of greatest size anywhere from 3.0 to 5.0 GHz.",
        "",
    ]
    rows = []
    for process, (cold, hot) in PROCESS_ENDS.items():
        end = ends[process]
        rows.append([process, f"{cold}, {hot}", f"{end['cold']:.1f}", f"{end['hot']:.1f}",
                     f"{end['change_ps']:+.2f}", f"{millimetres(end['change_ps']):+.2f}",
                     f"{end['band_change_ps']:+.2f}", f"{millimetres(end['band_change_ps']):+.2f}"])
    lines += table(["Process", "Corners", "At 4 GHz, -40 C (ps)", "At 4 GHz, 85 C (ps)", "Change at 4 GHz (ps)",
                    "Ranging error (mm)", "Greatest change in band (ps)", "Its ranging error (mm)"], rows)
    lines += [
        "",
        "## Pad capacitance",
        "",
        "A capacitor from rfin to ground in the S-parameter deck stands for the pad and its ESD protection. S11 is "
        f"the greatest from 3.0 to 5.0 GHz, against the specification's limit of {s11_limit:g} dB, with Lg1 at its "
        f"value of {nominal * 1e9:g} nH in ip/saruwb.spice. The runs are "
        f"{sim('sparam', ' --at ' + pad_setting(PAD_FF))}. "
        "The crossing is interpolated in dB between the two pads around it.",
        "",
    ]
    rows, held = [], {}
    for corner in SIGNOFF_CORNERS:
        held[corner], crossing = pad_limit(pads[corner], s11_limit)
        if held[corner] is None:
            limit = "none of the list"
        elif crossing is None:
            limit = f"{held[corner]} fF or more"
        else:
            limit = f"{held[corner]} fF (crossing near {crossing:.0f} fF)"
        rows.append([corner] + [f"{pads[corner][pad]['s11_max_db']:.2f}" for pad in PAD_FF] + [limit])
    lines += table(["Corner"] + [f"S11 at {pad} fF (dB)" for pad in PAD_FF] + ["Largest pad that holds"], rows)
    failing = [corner for corner, value in held.items() if value is None]
    if failing:
        lines += ["", f"S11 exceeds {s11_limit:g} dB without any pad at {listing(failing)}."]
    else:
        tightest = min(held.values())
        binding = [corner for corner, value in held.items() if value == tightest]
        lines += ["", f"Every sign-off corner holds S11 with a pad of {tightest} fF, bound at {listing(binding)}."]
    lines += [
        "",
        "## Retuning Lg1 for a larger pad",
        "",
        f"With a pad of {' or '.join(f'{pad} fF' for pad in RETUNE_PAD_FF)}, Lg1 is stepped from "
        f"{LG1_FACTORS[0]:g} to {LG1_FACTORS[-1]:g} times its value in ip/saruwb.spice in steps of "
        f"{LG1_FACTORS[1] - LG1_FACTORS[0]:.2f}. A run sets it with `--at l_lg1=...`, which signoff places as a "
        ".param after the netlist's own, and ngspice keeps the last definition of a parameter. Each row gives the "
        "greatest S11 of the five sign-off corners, the corner where it occurs and the least S21 of the five, and "
        f"the best value is the one with the lowest greatest S11. The runs are "
        f"{sim('sparam', ' --at pad_c=P --at l_lg1=...')}.",
        "",
    ]
    for pad in RETUNE_PAD_FF:
        steps, best = retune[pad]["steps"], retune[pad]["best"]
        rows = []
        for step in steps:
            notes = [word for word, chosen in (("nominal", math.isclose(step["lg1_nh"], nominal * 1e9, rel_tol=1e-6)),
                                               ("best", step["lg1_nh"] == best)) if chosen]
            rows.append([f"{step['lg1_nh']:g}" + "".join(f" ({note})" for note in notes),
                         f"{step['s11_worst_db']:.2f}", step["worst_corner"], f"{step['s21_least_db']:.2f}"])
        lines += [f"### {pad} fF", ""]
        lines += table(["Lg1 (nH)", "Greatest S11 (dB)", "At", "Least S21 (dB)"], rows)
        lines.append("")
        if best in (steps[0]["lg1_nh"], steps[-1]["lg1_nh"]):
            lines += ["The best value is at an end of the list, so a better one may lie beyond it.", ""]
    lines += [
        "The noise figure at each best value, the greatest from 3.0 to 5.0 GHz, is below, beside that of the "
        f"circuit without a pad. The runs are {sim('noise', ' --at pad_c=P --at l_lg1=L')}, with the source and "
        "load noiseless and the 290 K source added after.",
        "",
    ]
    bare = max(pads[corner][0]["s11_max_db"] for corner in SIGNOFF_CORNERS)
    rows = [["none", f"{nominal * 1e9:g}", f"{bare:.2f} ({'holds' if bare <= s11_limit else 'fails'})"]
            + [f"{noise['pad_0'][corner]:.2f}" for corner in SIGNOFF_CORNERS]]
    over = []
    for pad in RETUNE_PAD_FF:
        step = retune[pad]["best_step"]
        verdict = "holds" if step["s11_worst_db"] <= s11_limit else "fails"
        rows.append([f"{pad} fF", f"{step['lg1_nh']:g}", f"{step['s11_worst_db']:.2f} ({verdict})"]
                    + [f"{noise[f'pad_{pad}'][corner]:.2f}" for corner in SIGNOFF_CORNERS])
        over += [f"{pad} fF at {corner}" for corner in SIGNOFF_CORNERS if noise[f"pad_{pad}"][corner] > nf_limit]
    lines += table(["Pad", "Lg1 (nH)", "Greatest S11 (dB)"] + [f"NF at {corner} (dB)" for corner in SIGNOFF_CORNERS],
                   rows)
    lines.append("")
    if over:
        lines.append(f"The noise figure exceeds the specification's limit of {nf_limit:g} dB with {listing(over)}.")
    else:
        lines.append(f"The noise figure stays within the specification's limit of {nf_limit:g} dB at every corner.")
    slowest = max(timings, key=lambda timing: timing["wall_s"])
    lines += [
        "",
        "## Runs",
        "",
        f"`make receiver` made {len(timings)} runs of `signoff sim`, at most two at a time, each on one core. "
        f"The longest took {slowest['wall_s']:.0f} s ({slowest['bench']} at {slowest['corner']}).",
        "",
    ]
    return "\n".join(lines)


def read_all(folder):
    runs, ends = read_delay(folder)
    nominal, retune = read_retune(folder)
    return {"compression": read_compression(folder), "buffer": read_buffer(folder), "blocking": read_blocking(folder),
            "delay": runs, "ends": ends, "pad": read_pad(folder), "nominal": nominal, "retune": retune,
            "noise": read_noise(folder, retune), "timing": read_timing(folder),
            "s11_limit_db": spec_limit("s11", "max"), "nf_limit_db": spec_limit("nf", "max")}


def summary(figures):
    for corner, values in figures["compression"].items():
        report(f"receiver: {corner}: gain {values['small_signal_gain_db']:.2f} dB, input P1dB "
               f"{values['p1db_dbm']:.2f} dBm, I(M4) x 50 ohm {figures['buffer'][corner]['clip_mv']:.0f} mV, "
               f"low peak {values['swing_low_mv']:.0f} mV, group delay {figures['delay'][corner]['gd_at_ps']:.1f} ps, "
               f"largest pad {pad_limit(figures['pad'][corner], figures['s11_limit_db'])[0]} fF")
    for corner, row in figures["blocking"].items():
        losses = ", ".join(f"{row['alone_db'] - row['blocked'][level]['tone_gain_db']:.2f} dB at {level} dBm"
                           for level in BLOCKER_DBM)
        report(f"receiver: {corner}: gain loss beside the blocker {losses}")
    for process, end in figures["ends"].items():
        report(f"receiver: {process}: group delay moves {end['change_ps']:+.2f} ps from -40 C to 85 C, "
               f"{end['change_ps'] * 1e-12 * SPEED_OF_LIGHT * 1e3:+.2f} mm")
    for pad, result in figures["retune"].items():
        step = result["best_step"]
        report(f"receiver: {pad} fF pad: best Lg1 {step['lg1_nh']:g} nH, S11 {step['s11_worst_db']:.2f} dB at "
               f"{step['worst_corner']}, least S21 {step['s21_least_db']:.2f} dB")


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if arguments and arguments[0] in ("compression", "blocking", "sparam"):
        return post(arguments)
    if arguments and arguments[0] == "buffer":
        parser = argparse.ArgumentParser(prog="python3 -m saruwb.receiver buffer")
        parser.add_argument("deck", help="operating-point deck, for example bench/receiver/buffer.sp")
        options = parser.parse_args(arguments[1:])
        try:
            publish(buffer_bench(options))
        except (ReceiverError, MeasureError) as error:
            print(f"buffer: error: {error}", file=sys.stderr)
            return 2
        return 0

    parser = argparse.ArgumentParser(prog="python -m saruwb.receiver")
    parser.add_argument("folder", type=Path, help="run folder, for example build/receiver")
    parser.add_argument("--run", nargs="*", choices=STAGES,
                        help="run these stages first, every stage when none is named")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--page", type=Path, default=DOCUMENT)
    options = parser.parse_args(arguments)
    folder = options.folder.resolve()
    try:
        if options.run is not None:
            stages = options.run or list(STAGES)
            folder.mkdir(parents=True, exist_ok=True)
            record_circuit(folder, stages, SOURCES)
            run_all(planned_runs(folder, stages), options.jobs)
            if "noise" in stages:
                _, retune = read_retune(folder)
                run_all(noise_runs(folder, retune), options.jobs)
        circuit = read_circuit(folder, STAGES)
        figures = read_all(folder)
    except (ReceiverError, CircuitError) as error:
        print(f"receiver: error: {error}", file=sys.stderr)
        return 2

    command = f"python -m saruwb.receiver {options.folder}"
    options.page.write_text(page(figures, circuit, command))
    summary(figures)
    report(f"receiver: wrote {options.page}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
