# =============================================================================
# verilog.py                 Verilog model from the function table
# =============================================================================

import re

from .files import write_text

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


class ModelError(ValueError):
    """A cell table that no Verilog model can be written from."""


def expression(function, names=None):
    names = names or {}
    renamed = NAME.sub(lambda match: names.get(match.group(0), match.group(0)), function)
    return renamed.replace("!", "~")


def _check(cell_table):
    name = cell_table.name
    for port, supply in cell_table.domains.items():
        if port not in cell_table.inputs:
            raise ModelError(f"{name}: domain of {port}, which is not an input")
        if supply not in cell_table.supplies:
            raise ModelError(f"{name}: input {port} is powered from {supply}, which is not a supply of the cell")
    if cell_table.isolation:
        if cell_table.isolation not in cell_table.inputs:
            raise ModelError(f"{name}: isolation enable {cell_table.isolation} is not an input")
        if cell_table.clamp not in ("0", "1"):
            raise ModelError(f"{name}: clamp value '{cell_table.clamp}' is not 0 or 1")


# -----------------------------------------------------------------------------
# Power-aware body
# -----------------------------------------------------------------------------

# An input from another domain reads as x while its supply is not at 1, and
# an asserted enable forces the clamp value before the function is looked at,
# so an isolated crossing stays clean whatever the low domain does.
def _powered_body(cell_table, value):
    rows = []
    names = {}
    for port in cell_table.inputs:
        supply = cell_table.domains.get(port)
        if supply is None:
            continue
        names[port] = f"{port}_valid"
        rows.append((f"wire {port}_valid", f"({supply} === 1'b1) ? {port} : 1'bx"))

    rows.append(("wire powered", "(VPWR === 1'b1) && (VGND === 1'b0)"))
    logic = expression(cell_table.function, names)
    if cell_table.isolation:
        rows.append(("wire isolated", f"({cell_table.isolation} === 1'b1)"))
        rows.append((f"assign {value}", f"!powered ? 1'bx : isolated ? 1'b{cell_table.clamp} : ({logic})"))
    else:
        rows.append((f"assign {value}", f"!powered ? 1'bx : ({logic})"))

    width = max(len(left) for left, _ in rows)
    return [f"    {left:<{width}} = {right};" for left, right in rows]


# -----------------------------------------------------------------------------
# Module
# -----------------------------------------------------------------------------

def text(cell_table, delays=None):
    """The model; delays maps each input to its (rise, fall) delay to the output in ns."""
    _check(cell_table)
    name = cell_table.name
    supplies = [port for port in cell_table.ports if port in cell_table.supplies]
    signals = list(cell_table.outputs) + list(cell_table.inputs)
    output = cell_table.outputs[0]
    value = f"{output}_value"

    lines = [
        f"// {name}: written by jorel characterise from the cell's function table"
        + ("; delays from the typical corner's Liberty" if delays else ""),
        "`timescale 1ns / 1ps",
        "`default_nettype none",
        "",
        "`celldefine",
        f"module {name} (",
        ",\n".join(f"    {port}" for port in signals),
        "`ifdef USE_POWER_PINS",
        "    ," + ",\n    ".join(supplies),
        "`endif",
        ");",
        f"    output {output};",
    ]
    lines += [f"    input  {port};" for port in cell_table.inputs]
    lines += ["`ifdef USE_POWER_PINS"] + [f"    input  {port};" for port in supplies] + ["`endif", ""]

    # The buffer turns a z that passes the function into x, as a driven
    # CMOS output never floats.
    lines += [f"    wire {value};", "", "`ifdef USE_POWER_PINS"]
    lines += _powered_body(cell_table, value)
    lines += [
        "`else",
        f"    assign {value} = {expression(cell_table.function)};",
        "`endif",
        f"    buf ({output}, {value});",
        "",
    ]
    if delays:
        lines.append("    specify")
        for port in cell_table.inputs:
            rise, fall = delays[port]
            lines.append(f"        ({port} => {output}) = ({rise}, {fall});")
        lines += ["    endspecify", ""]
    lines += [
        "endmodule",
        "`endcelldefine",
        "",
        "`default_nettype wire",
    ]
    return "\n".join(lines) + "\n"


def write(cell_table, path, delays=None):
    write_text(path, text(cell_table, delays))
