# =============================================================================
# library.py                 Liberty files of a characterisation run
# =============================================================================

import time
from pathlib import Path

from ..source import lookup
from ..views import liberty, verilog
from ..views.lef import outline
from . import CharacteriseError, characterise
from .plan import plan as plan_cell

NOTE = "written by jorel characterise from the cells extracted by signoff extract"
SLEEP_NOTE = "sleep view, VDDL at 0 V and ISO asserted, written by jorel characterise"

# Verilog delays are copied from the typical corner's tables at the grid
# point nearest the delay bench's 0.1 ns and 5 fF (slew 0.1225 ns, third load).
SPECIFY_POINT = (3, 2)


def specify_delays(figures):
    """{input: (rise, fall)} in ns, as the Liberty writes them."""
    slew, load = SPECIFY_POINT
    delays = {}
    for arc in figures.arcs:
        delays[arc.pin] = tuple(liberty.value(arc.tables[kind][slew][load]) for kind in ("cell_rise", "cell_fall"))
    return delays


def areas(cells, lef_folder):
    found = {}
    for cell in cells:
        try:
            width, height = outline(Path(lef_folder) / f"{cell}.lef", cell)
        except ValueError as error:
            raise CharacteriseError(str(error)) from None
        found[cell] = round(width * height, 6)
    return found


def build(cells, corner_names, extracted, lef_folder, out, work, jobs, log=print, verilog_folder=None):
    """Characterise the cells, write the timing and sleep Liberty of every corner and the Verilog models."""
    start = time.monotonic()
    cell_areas = areas(cells, lef_folder)
    results, corners = characterise(cells, corner_names, extracted, work, jobs, log)
    plans = [plan_cell(cell) for cell in cells]
    written = []
    for name in corner_names:
        corner = corners[name]
        library = f"jorel__{corner.tag}"
        timing = liberty.timing_text(library, corner, plans, results[name], cell_areas, NOTE)
        sleep = liberty.sleep_text(f"{library}_sleep", corner, plans, results[name], cell_areas, SLEEP_NOTE)
        for path, text in ((Path(out) / f"{library}.lib", timing), (Path(out) / f"{library}_sleep.lib", sleep)):
            liberty.write(path, text)
            written.append(path)
    if verilog_folder:
        typical = corner_names[0]
        for cell in cells:
            path = Path(verilog_folder) / f"{cell}.v"
            verilog.write(lookup(cell), path, specify_delays(results[typical][cell]))
            written.append(path)
    log(f"characterised {len(cells)} cells at {len(corner_names)} corners in {time.monotonic() - start:.0f} s")
    return written, results
