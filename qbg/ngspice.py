"""ngspice runs for command benches"""

import re
import subprocess

from qbg import MeasurementError

ERROR = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|"
                   r"no such (vector|command)|unable to open|undefined parameter", re.I | re.M)


def ngspice_errors(text):
    """Lines of an ngspice log that void its results."""
    return [line.strip() for line in text.splitlines() if ERROR.search(line)]


def run_deck(folder, name, includes, body):
    """Write and run one deck in folder, refusing a log with errors."""
    deck = folder / f"{name}.sp"
    lines = [f"* {name}", *(f".include {path}" for path in includes), "", body, ".end"]
    deck.write_text("\n".join(lines) + "\n")

    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                              stdout=handle, stderr=subprocess.STDOUT)
    found = ngspice_errors(log.read_text(errors="replace"))
    if done.returncode != 0 or found:
        reason = found[0] if found else f"exit code {done.returncode}"
        raise MeasurementError(f"ngspice {name}: {reason} (see {log})")
    return log
