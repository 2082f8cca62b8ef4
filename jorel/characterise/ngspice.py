# =============================================================================
# ngspice.py                 Batch runs of ngspice and their results
# =============================================================================

import math
import os
import shutil
import subprocess
from pathlib import Path

# Log words of a run that went wrong, though ngspice exits 0. A failed gmin
# or source stepping is only a note when a later method converges, and a
# point that converged elsewhere is caught by its figures.
FAILURES = ("error", "failed", "aborted", "too small", "singular", "no convergence", "iteration limit")
NOTES    = ("gmin stepping failed", "source stepping failed")


class NgspiceError(Exception):
    """A run that could not start, did not finish or wrote unreadable results."""


def batch(folder, deck, label, timeout, ngspice="ngspice"):
    """Run deck in folder on one thread; the log is written beside it."""
    folder = Path(folder)
    log_path = folder / Path(deck).with_suffix(".log").name
    if shutil.which(ngspice) is None:
        raise NgspiceError(f"{ngspice} is not installed")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log_path, "w") as log:
        try:
            process = subprocess.run([ngspice, "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                     env=environment, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise NgspiceError(f"{label}: ngspice ran past {timeout} s; see {log_path}") from None
    text = log_path.read_text(errors="replace")
    errors = [line.strip() for line in text.splitlines()
              if any(word in line.lower() for word in FAILURES) and not any(note in line.lower() for note in NOTES)]
    if process.returncode != 0 or errors:
        first = errors[0] if errors else f"exit status {process.returncode}"
        raise NgspiceError(f"{label}: ngspice failed ({first}); see {log_path}")


def read_results(text, expected, title):
    """{key: value} of a results file that starts with title and ends with 'end'."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines or lines[0] != title:
        raise NgspiceError(f"the results do not start with '{title}'")
    if lines[-1] != "end":
        raise NgspiceError("the results end early (no 'end' line)")
    values = {}
    for line in lines[1:-1]:
        words = line.split()
        if len(words) != 2:
            raise NgspiceError(f"unreadable results line: '{line}'")
        key, text_value = words
        try:
            value = float(text_value)
        except ValueError:
            raise NgspiceError(f"{key}: '{text_value}' is no number") from None
        if not math.isfinite(value):
            raise NgspiceError(f"{key}: {text_value} is not finite")
        if key in values:
            raise NgspiceError(f"{key} is given twice")
        values[key] = value
    missing = [key for key in expected if key not in values]
    if missing:
        raise NgspiceError(f"{len(missing)} figures are missing, first {missing[0]}")
    unknown = sorted(set(values) - set(expected))
    if unknown:
        raise NgspiceError(f"unexpected figure {unknown[0]}")
    return values
