# =============================================================================
# __init__.py                Characterisation of the extracted cells
# =============================================================================

import os
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import corners as corner_table
from . import deck, figures, netlist
from .plan import plan as plan_cell

# a session that runs longer than this has hung
TIMEOUT_S = 1200

# Log words of a run that went wrong, though ngspice exits 0. A failed gmin
# or source stepping is only a note when a later method converges, and a
# seeded point that converged elsewhere is caught by its figures.
FAILURES = ("error", "failed", "aborted", "too small", "singular", "no convergence", "iteration limit")
NOTES = ("gmin stepping failed", "source stepping failed")


class CharacteriseError(Exception):
    """A session that could not run or gave no usable figures."""


def spice_init():
    """The kit's ngspice set-up, which selects the compatibility mode its models are written for."""
    path = corner_table.pdk_root() / "sky130A" / "libs.tech" / "ngspice" / "spinit"
    try:
        text = path.read_text()
    except OSError as error:
        raise CharacteriseError(f"cannot read the kit's ngspice set-up {path}: {error.strerror}") from None
    if "ngbehavior" not in text:
        raise CharacteriseError(f"{path} selects no compatibility mode")
    return text


def run_session(session, folder, ngspice="ngspice"):
    """Run one corner's deck in folder and return its raw values."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for name, text in session.files.items():
        (folder / name).write_text(text)
    (folder / ".spiceinit").write_text(spice_init())
    if shutil.which(ngspice) is None:
        raise CharacteriseError(f"{ngspice} is not installed")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(folder / "session.log", "w") as log:
        try:
            process = subprocess.run([ngspice, "-b", deck.MAIN], cwd=folder, stdout=log,
                                     stderr=subprocess.STDOUT, env=environment, timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise CharacteriseError(f"corner {session.corner.name}: ngspice ran past {TIMEOUT_S} s") from None
    text = (folder / "session.log").read_text(errors="replace")
    errors = [line.strip() for line in text.splitlines()
              if any(word in line.lower() for word in FAILURES) and not any(note in line.lower() for note in NOTES)]
    if process.returncode != 0 or errors:
        first = errors[0] if errors else f"exit status {process.returncode}"
        raise CharacteriseError(f"corner {session.corner.name}: ngspice failed ({first}); see {folder / 'session.log'}")
    results = folder / deck.RESULTS
    if not results.is_file():
        raise CharacteriseError(f"corner {session.corner.name}: ngspice wrote no {results}")
    try:
        return figures.read_results(results.read_text(), session.expected, session.corner.name)
    except figures.FigureError as error:
        raise CharacteriseError(f"corner {session.corner.name}: {error}") from None


def characterise(cells, corner_names, extracted, work, jobs=3, log=print):
    """{corner: {cell: CellFigures}} for the cells at the corners, one ngspice session per corner."""
    table = corner_table.read()
    unknown = [name for name in corner_names if name not in table]
    if unknown:
        raise CharacteriseError(f"no corner {unknown[0]} in {corner_table.LIMITS.name}")
    plans = [plan_cell(cell) for cell in cells]
    try:
        netlists = {plan.cell: netlist.read(plan.cell, extracted) for plan in plans}
    except netlist.NetlistError as error:
        raise CharacteriseError(str(error)) from None

    sessions = {}
    grids_by_corner = {}
    for name in corner_names:
        corner = table[name]
        try:
            grids = corner_table.grids(corner, [plan.grid_cell for plan in plans])
        except corner_table.CornerError as error:
            raise CharacteriseError(str(error)) from None
        grids_by_corner[name] = {cell: slews for cell, (slews, _) in grids.items()}
        sessions[name] = deck.build(corner, plans, netlists, grids)

    def one(name):
        log(f"corner {name}: {len(sessions[name].expected)} figures")
        values = run_session(sessions[name], Path(work) / name)
        try:
            return name, figures.compute(sessions[name], values, grids_by_corner[name])
        except figures.FigureError as error:
            raise CharacteriseError(f"corner {name}: {error}") from None

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        done = dict(pool.map(one, corner_names))
    return {name: done[name] for name in corner_names}, table
