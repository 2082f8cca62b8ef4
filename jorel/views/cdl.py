# =============================================================================
# cdl.py                     CDL netlist from the retargeted circuit
# =============================================================================

from .files import write_text


def text(cell_table, circuit):
    """circuit: the retargeted devices before folding."""
    directions = {net: "I" for net in cell_table.inputs} | {net: "O" for net in cell_table.outputs}
    ports = cell_table.ports
    lines = [
        f"* {cell_table.name}: written by the JOREL retargeter from the retargeted circuit",
        f".SUBCKT {cell_table.name} {' '.join(ports)}",
        "*.PININFO " + " ".join(f"{port}:{directions.get(port, 'B')}" for port in ports),
    ]
    for device in sorted(circuit, key=lambda device: (device.stage, device.band, device.x, device.name)):
        lines.append(f"M{device.name} {device.d} {device.g} {device.s} {device.b} {device.model} "
                     f"m=1 w={device.w:g} l={device.l:g}")
    lines.append(f".ENDS {cell_table.name}")
    return "\n".join(lines) + "\n"


def write(cell_table, circuit, path):
    write_text(path, text(cell_table, circuit))
