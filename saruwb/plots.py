# saruwb datasheet plots

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from saruwb.measure import (BOLTZMANN, PASSBAND, REFERENCE_TEMPERATURE, MeasureError, band_mask, check_rising,
                            decibels, read_table, read_touchstone)

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:purple", "ff_cold": "tab:cyan", "ff_hot": "tab:red"}
PLOT_BAND = (1.0e9, 10.0e9)
SOURCE_RESISTANCE = 50.0
SIZE = (6.4, 4.0)
DPI = 100
SOURCE_LINE = "extracted core at the sign-off corners (signoff sim, extracted netlist)"

FIGURES = {}


class PlotError(Exception):
    """Raised when a figure's inputs cannot be read."""


def report(message):
    print(message, flush=True)


def figure(name):
    """Register a drawing function under NAME as a command of its own."""
    def register(draw):
        FIGURES[name] = draw
        return draw
    return register


# Readers

def check_same_grid(frequencies):
    (first_path, first), *others = frequencies.items()
    for path, frequency in others:
        if len(frequency) != len(first) or not np.allclose(frequency, first, rtol=1e-9, atol=0):
            raise PlotError(f"{path} and {first_path} do not share their frequencies, so one may be cut short")


def read_views(folder):
    networks = {}
    for corner in CORNERS:
        path = folder / f"saruwb_{corner}.s2p"
        network = read_touchstone(path)
        band_mask(network.f, PLOT_BAND, path)
        report(f"plots: read {len(network.f)} points from {network.f[0] / 1e9:g} to {network.f[-1] / 1e9:g} GHz in {path}")
        networks[corner] = network
    check_same_grid({folder / f"saruwb_{corner}.s2p": networks[corner].f for corner in CORNERS})
    return networks


def read_noise(folder):
    tables = {}
    for corner in CORNERS:
        path = folder / f"noise_{corner}.txt"
        table = read_table(path, 2)
        frequency, voltage = table[:, 0], table[:, 1]
        check_rising(frequency, path, "frequency", strict=True)
        band_mask(frequency, PASSBAND, path)
        if np.any(voltage <= 0):
            raise PlotError(f"{path} holds a noise density that is not positive")
        report(f"plots: read {len(frequency)} points from {frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz in {path}")
        tables[corner] = (frequency, voltage)
    check_same_grid({folder / f"noise_{corner}.txt": tables[corner][0] for corner in CORNERS})
    return tables


# Figures

def new_axes(title):
    canvas, axes = plt.subplots(figsize=SIZE, dpi=DPI, layout="constrained")
    axes.set_title(f"{title}\n{SOURCE_LINE}", fontsize=9)
    axes.grid(True, linewidth=0.4, alpha=0.5)
    return canvas, axes


def save(canvas, target):
    target.parent.mkdir(parents=True, exist_ok=True)
    canvas.savefig(target, dpi=DPI, pil_kwargs=dict(optimize=True))
    plt.close(canvas)
    report(f"plots: wrote {target} ({target.stat().st_size / 1024:.0f} kB)")


@figure("sparameters")
def draw_sparameters(source, target):
    """|S21|, |S11| and |S22| from the Touchstone files saruwb_CORNER.s2p in SOURCE"""
    networks = read_views(source)
    canvas, axes = new_axes("saruwb S-parameters, 50 ohm ports, TEST low")
    axes.axvspan(PASSBAND[0] / 1e9, PASSBAND[1] / 1e9, color="tab:green", alpha=0.1, label="3 to 5 GHz")

    # Draw colour by corner and line style by parameter
    styles = {"S21": ("-", (1, 0)), "S11": ("--", (0, 0)), "S22": (":", (1, 1))}
    for corner, network in networks.items():
        shown = band_mask(network.f, PLOT_BAND, corner)
        for name, (style, (row, column)) in styles.items():
            axes.plot(network.f[shown] / 1e9, decibels(network.s[shown, row, column]), style,
                      color=COLOURS[corner], linewidth=1.2, label=corner if name == "S21" else None)

    # Add a second legend for the line styles
    canvas.legend(loc="outside right upper", fontsize=7)
    style_lines = [axes.plot([], [], style, color="grey")[0] for style, _ in styles.values()]
    canvas.legend(style_lines, [f"|{name}|" for name in styles], loc="outside right lower", fontsize=7)

    axes.set_xlim(PLOT_BAND[0] / 1e9, PLOT_BAND[1] / 1e9)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Magnitude (dB)")
    save(canvas, target)


@figure("noise")
def draw_noise_figure(source, target):
    """noise figure from the bench outputs noise_CORNER.txt in SOURCE"""
    tables = read_noise(source)
    canvas, axes = new_axes("saruwb noise figure, 50 ohm source at 290 K, TEST low")

    # Add the 290 K source to the input-referred noise, as the noise bench's post does
    source_noise = 4 * BOLTZMANN * REFERENCE_TEMPERATURE * SOURCE_RESISTANCE
    for corner, (frequency, voltage) in tables.items():
        noise_figure = 10 * np.log10(1 + voltage ** 2 / source_noise)
        axes.plot(frequency / 1e9, noise_figure, "-o", color=COLOURS[corner], linewidth=1.2, markersize=2.5,
                  label=corner)

    axes.set_xlim(PASSBAND[0] / 1e9, PASSBAND[1] / 1e9)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Noise figure (dB)")
    canvas.legend(loc="outside right upper", fontsize=7)
    save(canvas, target)


def read_window(folder):
    path = folder / "window.json"
    try:
        record = json.loads(path.read_text())
        levels, runs, lower = record["levels_dbm"], record["runs"], record["lower_mv"]
        copy, test = record["low_gain_run"], record["test_dbm"]
        curves = {corner: [figures[f"rise_mv_{index}"] for index in range(1, len(levels) + 1)]
                  for corner, figures in runs.items()}
        curves["low-gain copy"] = [copy[f"rise_mv_{index}"] for index in range(1, len(levels) + 1)]
        for name, figures in [*runs.items(), ("low-gain copy", copy)]:
            if sum(key.startswith("rise_mv_") for key in figures) != len(levels):
                raise KeyError(f"{name} holds a rise for other than the {len(levels)} levels")
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise PlotError(f"cannot read the window in {path}: {error}") from None
    if not curves or any(value <= 0 for curve in curves.values() for value in curve):
        raise PlotError(f"{path} holds a rise that is not positive")
    report(f"plots: read {len(curves)} curves and a lower limit of {lower:.3g} mV from {path}")
    return levels, curves, lower, test


@figure("detector")
def draw_detector(source, target):
    """atest rise against tone level with the pass window, from window.json in SOURCE"""
    levels, curves, lower, test = read_window(source)
    canvas, axes = plt.subplots(figsize=SIZE, dpi=DPI, layout="constrained")
    axes.set_title("saruwb atest rise above the no-tone level, 4 GHz tone, TEST high\n"
                   "extracted core at 27 C and 1.80 V (signoff sim bench/passwindow.toml)", fontsize=9)
    axes.grid(True, which="both", linewidth=0.4, alpha=0.5)

    # Draw colour by process and line style by resistor and MIM corner
    colours = {"tt": "black", "ss": "tab:blue", "ff": "tab:red", "sf": "tab:orange", "fs": "tab:green"}
    styles = {"typical": "-", "high": "--", "low": ":"}
    for corner, rises in curves.items():
        if corner == "low-gain copy":
            axes.plot(levels, rises, "-x", color="tab:purple", linewidth=1.5, label=corner)
            continue
        process, resistors = corner.split("_")[:2]
        axes.plot(levels, rises, styles.get(resistors, "-"), color=colours.get(process, "grey"), linewidth=1,
                  marker="o", markersize=2.5, label=corner)

    # Mark the pass region at the test tone
    axes.plot([test, test], [lower, max(max(curve) for curve in curves.values())], color="tab:green", linewidth=6,
              alpha=0.3, label=f"pass, at least {lower:.2f} mV")
    axes.axhline(lower, color="tab:green", linewidth=0.8)
    axes.set_yscale("log")
    axes.set_xlabel("Tone level, available from 50 ohm (dBm)")
    axes.set_ylabel("atest rise (mV)")
    canvas.legend(loc="outside right upper", fontsize=6)
    save(canvas, target)


# Command line

def build_parser():
    parser = argparse.ArgumentParser(prog="python -m saruwb.plots", description="Draw saruwb datasheet plots.")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, draw in FIGURES.items():
        command = commands.add_parser(name, help=draw.__doc__)
        command.set_defaults(draw=draw)
        command.add_argument("source", type=Path, help="folder holding the inputs")
        command.add_argument("target", type=Path, help="PNG to write")
    return parser


def main(arguments=None):
    options = build_parser().parse_args(arguments)
    report(f"plots: drawing {options.command} from {options.source}")
    try:
        if not options.source.is_dir():
            raise PlotError(f"{options.source} is not a folder")
        options.draw(options.source, options.target)
    except (PlotError, MeasureError) as error:
        print(f"plots: {options.command}: error: {error}", file=sys.stderr, flush=True)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
