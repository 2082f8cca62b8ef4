# =============================================================================
# verilog.py                 Verilog model from the function table
# =============================================================================

from .files import write_text


def expression(function):
    return function.replace("!", "~")


def text(cell_table):
    name = cell_table.name
    supplies = [port for port in cell_table.ports if port in cell_table.supplies]
    signals = list(cell_table.outputs) + list(cell_table.inputs)
    output = cell_table.outputs[0]
    lines = [
        f"// {name}: written by the JOREL retargeter from the cell's function table",
        "`timescale 1ns / 1ps",
        "`default_nettype none",
        "",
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
    logic = expression(cell_table.function)
    lines += [
        "`ifdef USE_POWER_PINS",
        "    wire powered = (VPWR === 1'b1) && (VGND === 1'b0);",
        f"    assign {output} = powered ? ({logic}) : 1'bx;",
        "`else",
        f"    assign {output} = {logic};",
        "`endif",
        "",
        "endmodule",
        "",
        "`default_nettype wire",
    ]
    return "\n".join(lines) + "\n"


def write(cell_table, path):
    write_text(path, text(cell_table))
