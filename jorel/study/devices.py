# =============================================================================
# devices.py                 Device leakage across the kit's model bins
# =============================================================================

import argparse
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import characterise
from ..characterise import corners as corner_table
from ..characterise import ngspice as runner
from ..characterise.sleep import GMINS, OPTIONS, RESOLVED, cores, tag
from . import conditions
from .comparison import number, simple_table

# -----------------------------------------------------------------------------
# Grid
# -----------------------------------------------------------------------------

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"

WIDTHS  = (0.42, 0.65, 0.84, 1.0, 1.26)
LENGTHS = (0.15, 0.16, 0.17, 0.18, 0.19, 0.20, 0.21, 0.22, 0.25, 0.30, 0.35, 0.50)

SHORTEST = 0.15
TYPICAL  = "tt"

# Diffusion beyond the gate on each side, as the standard cells draw it (um).
# The extracted kit output devices carry ad = 0.26 W and pd = 2 (W + 0.26).
DIFFUSION = 0.26

# sense sources of the off power
LEAKS = {
    NFET: ("drain",),
    PFET: ("source", "body"),
}

FLOOR_W   = 1e-15    # a leakage may move this much between gmins, whatever its share
DECK      = "devices.sp"
RESULTS   = "devices.txt"
TIMEOUT_S = 1200


class DeviceError(Exception):
    """A device sweep that could not run or gave no usable figures."""


@dataclass(frozen=True)
class Device:
    model: str
    w:     float          # um
    l:     float          # um

    @property
    def label(self):
        return f"{self.model}.w{self.w:g}.l{self.l:g}"

    @property
    def geometry(self):
        area = DIFFUSION * self.w
        perimeter = 2 * (self.w + DIFFUSION)
        return (f"w={self.w:g} l={self.l:g} ad={area:.6g} as={area:.6g} "
                f"pd={perimeter:.6g} ps={perimeter:.6g}")


DEVICES = tuple(Device(model, w, l) for model in LEAKS for w in WIDTHS for l in LENGTHS)


@dataclass(frozen=True)
class Row:
    model:  str
    w:      float
    l:      float
    corner: str
    leak_w: float
    on_a:   float


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def bench(device, index, vdd):
    """Source lines and instances of one device held off and held on, with
    the sense source of each of its roles."""
    volts = f"{vdd:g}"
    model = f"{device.model} {device.geometry}"
    if device.model not in LEAKS:
        raise DeviceError(f"{device.label}: {device.model} is neither of the swept models")

    # nfet, drain sensed
    if device.model == NFET:
        lines = [
            f"Vd{index} d{index} 0 {volts}",
            f"Xoff{index} d{index} 0 0 0 {model}",
            f"Von{index} dn{index} 0 {volts}",
            f"Vgn{index} gn{index} 0 {volts}",
            f"Xon{index} dn{index} gn{index} 0 0 {model}",
        ]
        return lines, {"drain": f"vd{index}", "on": f"von{index}"}

    # An off pfet sends its GIDL into the n-well, so the body has a sense
    # source of its own and its current counts in the power.
    lines = [
        f"Vs{index} s{index} 0 {volts}",
        f"Vb{index} b{index} 0 {volts}",
        f"Vg{index} g{index} 0 {volts}",
        f"Xoff{index} 0 g{index} s{index} b{index} {model}",
        f"Von{index} sn{index} 0 {volts}",
        f"Vbn{index} bn{index} 0 {volts}",
        f"Xon{index} 0 0 sn{index} bn{index} {model}",
    ]
    return lines, {"source": f"vs{index}", "body": f"vb{index}", "on": f"von{index}"}


def key(gmin, device, role):
    return f"{tag(gmin)}.{device.label}.{role}"


def deck(corner, devices):
    """The deck of one corner, every device with sources of its own; its text
    and the keys of its results."""
    lines = [f"* jorel device leakage, corner {corner.name}", *characterise.sleep_header(corner, []),
             f".option {OPTIONS} gmin={GMINS[0]:g}"]
    senses = []
    for index, device in enumerate(devices):
        more, roles = bench(device, index, corner.vdd)
        lines += more
        senses.append((device, roles))

    # each gmin, every sense source
    control = ["set num_threads=1", f'echo "devices {corner.name}" > {RESULTS}']
    expected = []
    for gmin in GMINS:
        control += [f"option gmin={gmin:g}", "op"]
        for device, roles in senses:
            for role, source in roles.items():
                vector = f"jv{len(expected)}"
                expected.append(key(gmin, device, role))
                control += [f"let {vector} = {source}#branch", f'echo "{expected[-1]} $&{vector}" >> {RESULTS}']
    control.append(f'echo "end" >> {RESULTS}')
    text = "\n".join(lines + ["", ".control", *control, ".endc", ".end", ""])
    return text, expected


# -----------------------------------------------------------------------------
# Run
# -----------------------------------------------------------------------------

def run(corner, devices, folder, spice_init, ngspice="ngspice"):
    """Run one corner's deck in folder, one thread, and return its raw values."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    text, expected = deck(corner, devices)
    (folder / DECK).write_text(text)
    if spice_init is not None:
        (folder / ".spiceinit").write_text(spice_init)

    label = f"corner {corner.name}"
    results = folder / RESULTS
    try:
        runner.batch(folder, DECK, label, TIMEOUT_S, ngspice)
        if not results.is_file():
            raise runner.NgspiceError(f"ngspice wrote no {results}")
        return runner.read_results(results.read_text(), expected, f"devices {corner.name}")
    except runner.NgspiceError as error:
        raise DeviceError(f"{label}: {str(error).removeprefix(f'{label}: ')}") from None


def resolved(settings, floor=0.0):
    """Whether a figure moves less than RESOLVED, or less than floor, from
    the first gmin to the last."""
    first, last = settings[GMINS[0]], settings[GMINS[-1]]
    return abs(last - first) < max(RESOLVED * abs(first), floor)


def row(device, corner, values):
    """The figures of one device, kept at the smallest gmin."""
    leak = {gmin: -corner.vdd * sum(values[key(gmin, device, role)] for role in LEAKS[device.model])
            for gmin in GMINS}
    on = {gmin: -values[key(gmin, device, "on")] for gmin in GMINS}
    moves = ", ".join(f"{leak[gmin]:.4g} W at gmin {gmin:g}" for gmin in GMINS)
    if not resolved(leak, FLOOR_W):
        raise DeviceError(f"{device.label} at {corner.name}: the leakage is unresolved ({moves})")
    if leak[GMINS[-1]] <= 0:
        raise DeviceError(f"{device.label} at {corner.name}: the off device draws no power ({moves})")
    if not resolved(on) or on[GMINS[-1]] <= 0:
        shown = ", ".join(f"{on[gmin]:.4g} A at gmin {gmin:g}" for gmin in GMINS)
        raise DeviceError(f"{device.label} at {corner.name}: the on current is unresolved ({shown})")
    return Row(device.model, device.w, device.l, corner.name, leak[GMINS[-1]], on[GMINS[-1]])


def sweep(corners, work, jobs=None, devices=DEVICES, ngspice="ngspice"):
    """Rows of every device at every corner, a corner to each ngspice run."""
    try:
        init = characterise.spice_init()
    except characterise.CharacteriseError as error:
        raise DeviceError(str(error)) from None

    with ThreadPoolExecutor(max_workers=max(1, jobs or cores())) as pool:
        runs = {corner.name: pool.submit(run, corner, devices, Path(work) / corner.name, init, ngspice)
                for corner in corners}
        values = {name: future.result() for name, future in runs.items()}
    return [row(device, corner, values[corner.name]) for corner in corners for device in devices]


# -----------------------------------------------------------------------------
# Choice
# -----------------------------------------------------------------------------

def _name(corner):
    return getattr(corner, "name", corner)


def candidates(rows, model, width, corners):
    """The lengths worth building for one device class, shortest first."""
    names = [_name(corner) for corner in corners]
    leak = {(one.l, one.corner): one.leak_w for one in rows
            if one.model == model and one.w == width and one.corner in names}
    lengths = sorted({length for length, _ in leak})
    missing = [(length, name) for length in [SHORTEST, *lengths] for name in names if (length, name) not in leak]
    if missing:
        length, name = missing[0]
        raise DeviceError(f"{model} W {width:g}: no leakage at L {length:g} at {name}")

    # no worse anywhere, or best somewhere
    kept = {length for length in lengths
            if all(leak[(length, name)] <= leak[(SHORTEST, name)] for name in names)}
    for name in names:
        kept.add(min(lengths, key=lambda length: (leak[(length, name)], length)))
    return sorted(kept)


# -----------------------------------------------------------------------------
# reStructuredText
# -----------------------------------------------------------------------------

def render(rows, corners):
    names = [_name(corner) for corner in corners]
    found = {(one.model, one.w, one.l, one.corner): one for one in rows}
    out = [
        "Each table gives the leakage in pW of one device held off at every corner, with its on current "
        f"in uA at {TYPICAL} as a measure of its drive.",
        "",
    ]

    # a table per model and width
    classes = dict.fromkeys((one.model, one.w) for one in rows)
    for model, width in classes:
        lengths = sorted({one.l for one in rows if (one.model, one.w) == (model, width)})
        table = []
        for length in lengths:
            wanted = [(model, width, length, name) for name in names + [TYPICAL]]
            absent = [entry for entry in wanted if entry not in found]
            if absent:
                raise DeviceError(f"{model} W {width:g} L {length:g} has no figures at {absent[0][3]}")
            leaks = [number(found[entry].leak_w * 1e12, 4) for entry in wanted[:-1]]
            table.append((f"{length:.2f}", *leaks, number(found[wanted[-1]].on_a * 1e6, 4)))
        lines = simple_table(("L (um)",), [("leakage (pW)", names), ("on (uA)", (TYPICAL,))], table)
        out += [f".. table:: {model}, W {width:g} um", ""] + [f"   {line}" for line in lines] + [""]
    return "\n".join(out).rstrip() + "\n"


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

def write(work, jobs, out):
    """Sweep every corner of the study and write the tables to out."""
    try:
        corners = conditions.every()
    except corner_table.CornerError as error:
        raise DeviceError(str(error)) from None
    text = render(sweep(corners, work, jobs), corners)
    try:
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text)
    except OSError as error:
        raise DeviceError(f"cannot write {out}: {error.strerror}") from None
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m jorel.study.devices",
        description="Sweep the off leakage and on current of the kit's devices at every study corner.",
    )
    parser.add_argument("--work", required=True, type=Path, help="folder of the ngspice runs")
    parser.add_argument("--jobs", type=int, default=None, help="corners run at once (default: one per core)")
    parser.add_argument("--out", required=True, type=Path, help="reStructuredText file of the tables")
    options = parser.parse_args(argv)

    try:
        write(options.work, options.jobs, options.out)
    except DeviceError as error:
        print(f"jorel.study.devices: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
