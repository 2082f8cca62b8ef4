# =============================================================================
# __init__.py                Characterisation of the extracted cells
# =============================================================================

import json
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import corners as corner_table
from . import deck, figures, netlist, sleep
from . import ngspice as runner
from .plan import plan as plan_cell

# a session that runs longer than this has hung
TIMEOUT_S = 1200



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
    try:
        runner.batch(folder, deck.MAIN, f"corner {session.corner.name}", TIMEOUT_S, ngspice)
    except runner.NgspiceError as error:
        raise CharacteriseError(str(error)) from None
    results = folder / deck.RESULTS
    if not results.is_file():
        raise CharacteriseError(f"corner {session.corner.name}: ngspice wrote no {results}")
    try:
        return figures.read_results(results.read_text(), session.expected, session.corner.name)
    except figures.FigureError as error:
        raise CharacteriseError(f"corner {session.corner.name}: {error}") from None


def port_role(plan, port):
    """A port's role in the sleep and bench decks: the domain of an input (low
    or high), the isolation enable (iso), the output (out) or its supply."""
    if port in plan.inputs:
        return "iso" if port == plan.isolation else "low" if port in plan.low_inputs else "high"
    if port == plan.output:
        return "out"
    if port in ("VGND", "VNB"):
        return "VGND"
    if port in ("VPWR", "VPB", "VDDL"):
        return port
    return None


def sleep_cell(plan, extracted, devices=True):
    """The sleep view of a cell of ours: its ports' roles and its latch, by extracted name."""
    roles = {}
    for port in extracted.ports:
        roles[port] = port_role(plan, port)
        if roles[port] is None:
            raise CharacteriseError(f"{plan.cell}: port {port} of the extracted netlist is not in the cell table")
    by_lower = {net.lower(): net for net in extracted.internal}
    missing = [net for net in plan.latch if net.lower() not in by_lower]
    if missing:
        raise CharacteriseError(f"{plan.cell}: the latch net {missing[0]} is not in {extracted.path}")
    latch = tuple(by_lower[net.lower()] for net in plan.latch)
    return sleep.Cell(plan.cell, extracted.ports, extracted.internal, roles, latch,
                      extracted.transistors if devices else ())


def sleep_cases(plan, extracted, vdd, vddl, prefix, devices=True):
    """[(case, (name, state, history))] of one cell at one set of supplies.

    A low-domain input enters sleep from its value in the history; an input
    of VPWR's domain keeps its value through sleep."""
    cell = sleep_cell(plan, extracted, devices)
    found = []
    for entry in plan.sleep:
        name, state, prior = entry
        value = dict(prior)[plan.low_inputs[0]] if plan.low_inputs else dict(state)[plan.inputs[0]]
        found.append((sleep.case(f"{prefix}.{name}", [cell], vdd, vddl, value), entry))
    return found


def sleep_header(corner, paths):
    library = corner_table.pdk_root() / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    return [f".lib {library} {corner.process}", f".temp {corner.temp:g}",
            *(f".include {Path(path).resolve()}" for path in paths)]


def points(case, found, corner, entry):
    """Operating points of the stable states, as jorel check-sleep-nodes reads them."""
    one = case.parts[0]
    listed = []
    for number, state in enumerate(found):
        nodes = {port: (0.0 if node == "0" else state.nodes[node]) for port, node in one.nets.items()}
        nodes.update({net: state.nodes[one.node(net)] for net in one.internal})
        devices = {device: {"vth": state.vth[(one.name, device)]} for device, _ in one.devices}
        watts = sleep.figure(sleep.drawn(state, case.parts))
        listed.append({"corner": corner.name, "case": entry[0], "state": number, "seeds": state.seeds,
                       "watts": watts, "nodes": nodes, "devices": devices})
    return listed


def write_points(folder, plans, found):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for plan in plans:
        entries = found.get(plan.cell, [])
        document = {
            "cell": plan.cell,
            "generator": "jorel characterise, the stable sleep states of each corner and case",
            "rails": sorted(set(plan.inputs) | set(plan.supplies)),
            "outputs": [plan.output],
            "points": entries,
        }
        (folder / f"{plan.cell}.json").write_text(json.dumps(document, indent=1) + "\n")


def characterise(cells, corner_names, extracted, work, jobs=None, log=print):
    """{corner: {cell: CellFigures}} for the cells at the corners.

    One ngspice session per corner takes the leakage states and the arcs, and
    one run per sleep case finds its stable states, all on one thread each and
    as many at once as jobs allows."""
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
    sleep_jobs = []
    for name in corner_names:
        corner = table[name]
        try:
            grids = corner_table.grids(corner, [plan.grid_cell for plan in plans])
        except corner_table.CornerError as error:
            raise CharacteriseError(str(error)) from None
        grids_by_corner[name] = {cell: slews for cell, (slews, _) in grids.items()}
        sessions[name] = deck.build(corner, plans, netlists, grids)
        for plan in plans:
            header = sleep_header(corner, [netlists[plan.cell].path])
            try:
                for case, entry in sleep_cases(plan, netlists[plan.cell], corner.vdd, corner.vddl,
                                               f"{plan.cell}.{corner.name}"):
                    sleep_jobs.append((plan, corner, entry, case, header))
            except sleep.SleepError as error:
                raise CharacteriseError(str(error)) from None

    init = spice_init()

    def one(name):
        log(f"corner {name}: {len(sessions[name].expected)} figures")
        return run_session(sessions[name], Path(work) / name)

    def asleep(job):
        _, corner, _, case, header = job
        try:
            return sleep.run(case, header, Path(work) / "sleep" / case.name, init)
        except sleep.SleepError as error:
            raise CharacteriseError(str(error)) from None

    # the corner sessions are the longest, so they start first
    with ThreadPoolExecutor(max_workers=max(1, jobs or sleep.cores())) as pool:
        corner_runs = {name: pool.submit(one, name) for name in corner_names}
        sleep_runs = [pool.submit(asleep, job) for job in sleep_jobs]
        values = {name: run.result() for name, run in corner_runs.items()}
        slept = [run.result() for run in sleep_runs]

    done = {}
    for name in corner_names:
        try:
            done[name] = figures.compute(sessions[name], values[name], grids_by_corner[name])
        except figures.FigureError as error:
            raise CharacteriseError(f"corner {name}: {error}") from None

    found = {}
    for (plan, corner, entry, case, _), result in zip(sleep_jobs, slept):
        label = f"{plan.cell} sleep {entry[0]} at {corner.name}"
        try:
            kept = sleep.stable(sleep.states(case, result), label)
            sleep.worst(kept, case.parts, label)
            powers = [sleep.figure(sleep.drawn(state, case.parts)) for state in kept]
        except sleep.SleepError as error:
            raise CharacteriseError(str(error)) from None
        figures.add_sleep(done[corner.name], plan, corner.name, entry[0], entry[1], powers)
        found.setdefault(plan.cell, []).extend(points(case, kept, corner, entry))
    write_points(Path(work) / "points", plans, found)
    return done, table
