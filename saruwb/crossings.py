# saruwb crossings page

import csv
import datetime
import json
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIGURATION = ROOT / "signoff/crossings.toml"
RUN = ROOT / "build/signoff/crossings"
DOCUMENT = ROOT / "doc/crossings.md"

# Margins that the design aims for beyond the specification's limits
AIMS = {"nf": 0.3, "s11": 0.5}

# Short column titles for the results table
TITLES = {
    "s21": "S21 (dB)",
    "nf": "NF (dB)",
    "s11": "S11 (dB)",
    "s22": "S22 (dB)",
    "rollett_k": "K",
    "delta": "abs(delta)",
    "bias_settle": "Settle (us)",
    "det_monotonic": "Det. slope (mV/dB)",
    "det_s21_shift": "S21 shift (dB)",
    "s21_below_band": "S21 below band (dB)",
    "s21_above_band": "S21 above band (dB)",
    "s21_below_band_coil_q16": "S21 below band, coils at Q 16 (dB)",
    "s21_above_band_coil_q16": "S21 above band, coils at Q 16 (dB)",
    "rollett_k_coil_q16": "K, coils at Q 16",
    "kick_ringing": "Kick late swing",
    "gate_loop_resistance": "Gate loop Re(Z) (ohm)",
    "coil_srf": "Coil SRF (GHz)",
}


class PageError(Exception):
    """Raised when the sign-off run cannot be read."""


def report(message):
    print(message, flush=True)


# Readers

def read_run(folder):
    try:
        result = json.loads((folder / "report.json").read_text())
        with open(folder / "spec" / "values.csv", newline="") as stream:
            values = list(csv.DictReader(stream))
    except (OSError, ValueError) as error:
        raise PageError(f"cannot read the run in {folder}: {error}") from None
    checks = result.get("checks", {})
    if "spec" not in checks or not values:
        raise PageError(f"{folder} holds no spec check or no values")
    for row in values:
        if set(row) != {"row", "where", "value", "unit", "netlist"}:
            raise PageError(f"{folder}/spec/values.csv has columns {sorted(row)}")
        try:
            float(row["value"])
        except ValueError:
            raise PageError(f"{folder}/spec/values.csv gives {row['row']} at {row['where']} as "
                            f"'{row['value']}', not a number") from None
    return result, checks["spec"], values


def netlist_words(folder, values):
    """Say in words which netlist the benches simulated, from the cells file of each run."""
    names = sorted({entry["netlist"] for entry in values})
    headers = set()
    for cells in sorted((folder / "spec").glob("*/*/cells.spice")):
        lines = cells.read_text().splitlines()[:2]
        headers.update(line.lstrip("* ").strip() for line in lines[1:])
    if not headers:
        raise PageError(f"{folder}/spec holds no cells.spice, so the simulated netlist is unknown")
    if headers == {"saruwb_core, extracted by Magic"}:
        words = ("the saruwb_core cell extracted by Magic, with its parasitic capacitances, from the drawn "
                 "layout build/gds/saruwb_core.gds that layout/saruwb_core.py writes, placed in each bench "
                 "between the bench's coils, pads and loads")
    else:
        words = "the cells that the runs' cells.spice files name: " + "; ".join(sorted(headers))
    return f"{words} (the sign-off's values file calls it {', '.join(names)})"


# Crossings

def where_of(corner, row):
    """List the places where a row is held at a corner, as the values file names them."""
    at = row.get("at")
    if not at:
        return [corner["name"]]
    places = [corner["name"]]
    for key in sorted(at):
        levels = at[key] if isinstance(at[key], list) else [at[key]]
        places = [f"{place} {key}={level:g}" for place in places for level in levels]
    return places


def held(row, corner):
    return not row.get("corners") or corner["name"] in row["corners"]


def places(rows, corners):
    """Every place where some row is held, in the order of the configuration."""
    order = []
    for corner in corners:
        for row in rows:
            if held(row, corner):
                for place in where_of(corner, row):
                    if place not in order:
                        order.append(place)
    return order


def margin(row, value):
    """Distance inside the limit, negative outside it."""
    margins = []
    if "min" in row:
        margins.append(value - row["min"])
    if "max" in row:
        margins.append(row["max"] - value)
    return min(margins)


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    words = []
    if "min" in row:
        words.append(f"at least {row['min']:g}{unit}")
    if "max" in row:
        words.append(f"at most {row['max']:g}{unit}")
    return " and ".join(words)


# Page

def levels(corner, rows, key):
    """List every level of a key that the rows held at a corner run at."""
    found = {corner[key]}
    held_rows = [row for row in rows if held(row, corner)]
    if held_rows:
        found = set()
    for row in held_rows:
        value = row.get("at", {}).get(key, corner[key])
        found.update(value if isinstance(value, list) else [value])
    return ", ".join(f"{level:g}" for level in sorted(found))


def corner_table(corners, rows):
    lines = ["| Corner | Process | Resistors and MIM | Coil value | Coil port capacitance | Coil Q | Supply (V) | Temperature (C) | Rows held |",
             "|---|---|---|---|---|---|---|---|---|"]
    for corner in corners:
        params = corner.get("params", {})
        names = [row["name"] for row in rows if held(row, corner)]
        supply = levels(corner, rows, "vdd")
        temperature = levels(corner, rows, "temp")
        lines.append(f"| {corner['name']} | {corner['process']} | {corner.get('res', 'typical')} | "
                     f"{params.get('coil_inductance_scale', 1):g} x | {params.get('coil_capacitance_scale', 1):g} x | "
                     f"{params.get('coil_q', 8):g} | {supply} | {temperature} | {', '.join(names)} |")
    return lines


def margin_table(rows, table):
    lines = ["| Row | Limit | Least margin | Where | Aim | Figures |",
             "|---|---|---|---|---|---|"]
    for row in rows:
        entries = [(margin(row, value), place) for (name, place), value in table.items() if name == row["name"]]
        if not entries:
            lines.append(f"| {row['name']} | {limit_text(row)} | no figure | | | 0 |")
            continue
        least, place = min(entries)
        aim = AIMS.get(row["name"])
        if aim is None:
            aim_text = ""
        elif least >= aim:
            aim_text = f"{aim:g}, met"
        else:
            aim_text = f"**{aim:g}, not met**"
        lines.append(f"| {row['name']} | {limit_text(row)} | {least:.3g} | {place} | {aim_text} | {len(entries)} |")
    return lines


def value_table(rows, corners, table):
    lines = ["| Crossing | " + " | ".join(TITLES.get(row["name"], row["name"]) for row in rows) + " |",
             "|---|" + "---|" * len(rows)]
    misses = []
    expected = {(row["name"], place) for row in rows for corner in corners if held(row, corner)
                for place in where_of(corner, row)}
    for place in places(rows, corners):
        cells = []
        for row in rows:
            if (row["name"], place) not in expected:
                cells.append("")
                continue
            value = table.get((row["name"], place))
            if value is None:
                cells.append("**no figure**")
                misses.append((row["name"], place, "no figure"))
            elif margin(row, value) < 0:
                cells.append(f"**{value:.4g} miss**")
                misses.append((row["name"], place, f"{value:.4g}"))
            else:
                cells.append(f"{value:.4g}")
        lines.append(f"| {place} | " + " | ".join(cells) + " |")
    return lines, misses


def write_page(configuration, folder, result, spec, values):
    corners = configuration["corner"]
    rows = configuration["spec"]
    table = {(entry["row"], entry["where"]): float(entry["value"]) for entry in values}
    results, misses = value_table(rows, corners, table)
    swept = len({place for name, place in table if name == "nf"})
    lines = [
        "# saruwb at the crossings",
        "",
        "The specification's binding rows are held, with its limits, where its ranges cross. Every RF row runs "
        "at each process (tt, ss, ff) with each resistor and MIM corner (typical, high, low), at both supply ends "
        "(1.71 and 1.89 V) and both temperature ends (-40 and 85 C), and at the coils' value and port capacitance "
        "off by 5% and 20% at tt and at the ss_hot resistor corner. The start-up and the detector's load are held "
        "at the 36 crossings of process, resistors, supply and temperature, and the detector's slope at six of "
        "them. The project's own rows on the gain outside the band (the greatest S21 from 0.1 to 2.5 GHz and "
        "from 5.8 to 20 GHz, each less the band's greatest) run at the RF rows' crossings, and again with every "
        "coil at a Q of 16 at the low resistor and MIM crossings. "
        "The project's own rows on the interstage's damping (the ringing after a kick at rfin and the "
        "series resistance of M2's gate loop) are held where K is least and where the gate loop is least damped, "
        "with the coils' Q at 8 and at 16, and the coils' self-resonance where their value and port capacitance "
        "are both high. signoff/crossings.toml holds these rows, so CI judges them too.",
        "",
        f"This page was written on {datetime.date.today().isoformat()} by `make crossings`, which runs "
        "`signoff run signoff/crossings.toml` and then `python -m saruwb.crossings` on its results in "
        f"{folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder}. The netlist simulated was "
        f"{netlist_words(folder, values)}. The noise figure was read at {swept} crossings.",
        "",
        "## Least margins",
        "",
        "The margin is the distance inside the specification's limit at the worst crossing. The design aims for "
        "0.3 dB of noise figure margin and 0.5 dB of S11 margin at every crossing.",
        "",
        *margin_table(rows, table),
        "",
        "## Corners",
        "",
        *corner_table(corners, rows),
        "",
        "A coil's series loss follows its scaled value, so its Q at 4 GHz stays that of the Coil Q column.",
        "",
        "## Results",
        "",
        "An empty cell is a row that is not held at that crossing.",
        "",
        *results,
        "",
        "## Verdict",
        "",
        f"The sign-off's verdict on this configuration was {result.get('verdict', 'not given')}, and on its rows:",
        "",
        "| Row | Status | Worst |",
        "|---|---|---|",
    ]
    for item in spec.get("items", []):
        lines.append(f"| {item.get('name')} | {item.get('status')} | {item.get('text', '').replace('|', '/')} |")
    lines += [""]
    if misses:
        lines += ["Every miss must be listed in signoff/pending with its figure:", ""]
        lines += [f"- {name} at {place}: {value}" for name, place, value in misses]
    else:
        lines.append("Every row holds at every crossing where it is held.")
    lines.append("")
    DOCUMENT.write_text("\n".join(lines))
    return misses


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    folder = (Path(arguments[0]) if arguments else RUN).resolve()
    try:
        with open(CONFIGURATION, "rb") as stream:
            configuration = tomllib.load(stream)
        if not configuration.get("corner") or not configuration.get("spec"):
            raise PageError(f"{CONFIGURATION} holds no corners or no rows")
        result, spec, values = read_run(folder)
        report(f"crossings: read {len(values)} figures from {folder}")
        misses = write_page(configuration, folder, result, spec, values)
    except (PageError, OSError, tomllib.TOMLDecodeError) as error:
        report(f"crossings: error: {error}")
        return 2
    report(f"crossings: wrote {DOCUMENT.relative_to(ROOT)} with {len(misses)} misses")
    return 0


if __name__ == "__main__":
    sys.exit(main())
