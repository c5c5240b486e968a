# Commit of a folder of runs

import json
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


class CircuitError(Exception):
    """Raised when the commit that a folder of runs simulated cannot be recorded or read."""


def git(*arguments):
    result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise CircuitError(f"git {' '.join(arguments)} failed: {result.stderr.strip()}")
    return result.stdout.strip()


def record_circuit(folder, stages, sources):
    """Write down which commit each stage's runs simulated, and whether the sources had changes of their own."""
    commit = git("rev-parse", "--short", "HEAD")
    changed = git("status", "--porcelain", "--", *sources)
    words = f"commit {commit}"
    if changed:
        words += ", with uncommitted changes in the circuit, the benches or the measurement code"
    path = Path(folder) / "circuit.json"
    record = json.loads(path.read_text()) if path.exists() else {}
    record.update({stage: words for stage in stages})
    path.write_text(json.dumps(record, indent=2) + "\n")


def read_circuit(folder, stages):
    path = Path(folder) / "circuit.json"
    try:
        record = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise CircuitError(f"cannot read {path}, so the commit that the runs simulated is unknown: {error}") from None
    missing = [stage for stage in stages if stage not in record]
    if missing:
        raise CircuitError(f"{path} does not say which commit the {', '.join(missing)} runs simulated")
    return record
