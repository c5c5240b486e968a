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
COIL_PARAMETERS = ("coil_inductance_scale", "coil_capacitance_scale")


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
    return result, checks["spec"], values


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    words = []
    if "min" in row:
        words.append(f"at least {row['min']:g}{unit}")
    if "max" in row:
        words.append(f"at most {row['max']:g}{unit}")
    return " and ".join(words)


def outside(row, value):
    return ("min" in row and value < row["min"]) or ("max" in row and value > row["max"])


# Page

def corner_table(corners):
    lines = ["| Crossing | Process | Supply (V) | Temperature (C) | Resistors and MIM | Coil value | Coil port capacitance |",
             "|---|---|---|---|---|---|---|"]
    for corner in corners:
        params = corner.get("params", {})
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} | {corner['temp']:g} | "
                     f"{corner.get('res', 'typical')} | {params.get('coil_inductance_scale', 1):g} x | "
                     f"{params.get('coil_capacitance_scale', 1):g} x |")
    return lines


def value_table(rows, corners, values):
    table = {(entry["row"], entry["where"]): entry for entry in values}
    lines = ["| Row | Limit | " + " | ".join(corner["name"] for corner in corners) + " |",
             "|---|---|" + "---|" * len(corners)]
    misses = []
    for row in rows:
        cells = []
        for corner in corners:
            entry = table.get((row["name"], corner["name"]))
            if entry is None:
                held = not row.get("corners") or corner["name"] in row["corners"]
                cells.append("**no figure**" if held else "not held")
                if held:
                    misses.append((row["name"], corner["name"], "no figure"))
                continue
            value = float(entry["value"])
            if outside(row, value):
                cells.append(f"**{value:.4g} miss**")
                misses.append((row["name"], corner["name"], f"{value:.4g}"))
            else:
                cells.append(f"{value:.4g}")
        lines.append(f"| {row['name']} | {limit_text(row)} | " + " | ".join(cells) + " |")
    return lines, misses


def write_page(configuration, result, spec, values):
    corners = configuration["corner"]
    rows = configuration["spec"]
    netlists = sorted({entry["netlist"] for entry in values})
    table, misses = value_table(rows, corners, values)
    lines = [
        "# saruwb at the crossings",
        "",
        "Each block's short benches are run at the crossings that the specification's ranges allow: slow and cold, "
        "fast and hot at low supply, transistors against resistors and MIM, and the coils off their values at tt and "
        "at the ss_hot conditions. The rows are the specification's binding rows with its limits, held at these "
        "crossings in signoff/crossings.toml, so CI judges them too.",
        "",
        f"This page was written on {datetime.date.today().isoformat()} by `make crossings`, which runs "
        "`signoff run signoff/crossings.toml` and then `python -m saruwb.crossings` on its results in "
        "build/signoff/crossings. The netlist simulated was: " + ", ".join(netlists) + ".",
        "",
        "## Crossings",
        "",
        *corner_table(corners),
        "",
        "A coil's series loss follows its scaled value, so its Q at 4 GHz stays 8.",
        "",
        "## Results",
        "",
        *table,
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
        lines += ["Every miss is listed in signoff/pending with its figure:", ""]
        lines += [f"- {name} at {corner}: {value}" for name, corner, value in misses]
    else:
        lines.append("Every row holds at every crossing where it is held.")
    lines.append("")
    DOCUMENT.write_text("\n".join(lines))
    return misses


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    folder = Path(arguments[0]) if arguments else RUN
    try:
        with open(CONFIGURATION, "rb") as stream:
            configuration = tomllib.load(stream)
        if not configuration.get("corner") or not configuration.get("spec"):
            raise PageError(f"{CONFIGURATION} holds no corners or no rows")
        result, spec, values = read_run(folder)
        report(f"crossings: read {len(values)} figures from {folder}")
        misses = write_page(configuration, result, spec, values)
    except (PageError, OSError, tomllib.TOMLDecodeError) as error:
        report(f"crossings: error: {error}")
        return 2
    report(f"crossings: wrote {DOCUMENT.relative_to(ROOT)} with {len(misses)} misses")
    return 0


if __name__ == "__main__":
    sys.exit(main())
