# =============================================================================
# test_verilog.py            Verilog models simulated with Icarus Verilog
# =============================================================================

import dataclasses
import shutil
import subprocess

import pytest

from jorel.source import lookup
from jorel.views import verilog

SUPPLY_LEVELS = {"VPWR": "1", "VPB": "1", "VDDL": "1", "VGND": "0", "VNB": "0"}


def row(settings, expected):
    values = {}
    for item in settings.split():
        port, equals, level = item.partition("=")
        assert equals and level in ("0", "1", "x", "z"), f"bad vector item '{item}'"
        values[port] = level
    assert expected in ("0", "1", "x"), f"bad expected value '{expected}'"
    return values, expected


# -----------------------------------------------------------------------------
# Vectors
# -----------------------------------------------------------------------------

# Supplies not named in a vector are up: VPWR, VPB and VDDL at 1, VGND and VNB at 0.
PLAIN = {
    "jorel_clamp0_1": [
        row("A=0 ISO=0", "0"),
        row("A=1 ISO=0", "1"),
        row("A=0 ISO=1", "0"),
        row("A=1 ISO=1", "0"),
        row("A=x ISO=1", "0"),
        row("A=z ISO=1", "0"),
        row("A=z ISO=0", "x"),
    ],
    "jorel_clamp1_1": [
        row("A=0 ISO=0", "0"),
        row("A=1 ISO=0", "1"),
        row("A=0 ISO=1", "1"),
        row("A=1 ISO=1", "1"),
        row("A=x ISO=1", "1"),
        row("A=z ISO=1", "1"),
        row("A=z ISO=0", "x"),
    ],
    "jorel_lsbuf_lh_en_1": [
        row("A=0 ISO=0", "0"),
        row("A=1 ISO=0", "1"),
        row("A=0 ISO=1", "0"),
        row("A=1 ISO=1", "0"),
        row("A=x ISO=1", "0"),
        row("A=z ISO=1", "0"),
    ],
    "jorel_lsbuf_lh_cmls_1": [
        row("A=0", "0"),
        row("A=1", "1"),
        row("A=z", "x"),
    ],
}

POWERED = {
    "jorel_clamp0_1": PLAIN["jorel_clamp0_1"] + [
        row("A=x ISO=0", "x"),
        row("A=0 ISO=x", "0"),
        row("A=1 ISO=x", "x"),
        row("A=1 ISO=0 VPWR=0", "x"),
        row("A=0 ISO=1 VPWR=0", "x"),
        row("A=0 ISO=1 VPWR=z", "x"),
        row("A=0 ISO=1 VGND=1", "x"),
    ],
    "jorel_clamp1_1": PLAIN["jorel_clamp1_1"] + [
        row("A=x ISO=0", "x"),
        row("A=1 ISO=x", "1"),
        row("A=0 ISO=x", "x"),
        row("A=0 ISO=0 VPWR=0", "x"),
        row("A=0 ISO=1 VPWR=0", "x"),
        row("A=0 ISO=1 VPWR=z", "x"),
        row("A=0 ISO=1 VGND=1", "x"),
    ],
    "jorel_lsbuf_lh_en_1": PLAIN["jorel_lsbuf_lh_en_1"] + [
        row("A=0 ISO=1 VDDL=0", "0"),
        row("A=1 ISO=1 VDDL=0", "0"),
        row("A=x ISO=1 VDDL=0", "0"),
        row("A=1 ISO=1 VDDL=z", "0"),
        row("A=1 ISO=1 VDDL=x", "0"),
        row("A=0 ISO=0 VDDL=0", "x"),
        row("A=1 ISO=0 VDDL=0", "x"),
        row("A=1 ISO=0 VDDL=z", "x"),
        row("A=x ISO=0", "x"),
        row("A=0 ISO=x", "0"),
        row("A=1 ISO=x", "x"),
        row("A=0 ISO=1 VPWR=0", "x"),
        row("A=0 ISO=1 VPWR=0 VDDL=0", "x"),
        row("A=0 ISO=1 VGND=1", "x"),
    ],
    "jorel_lsbuf_lh_cmls_1": PLAIN["jorel_lsbuf_lh_cmls_1"] + [
        row("A=x", "x"),
        row("A=0 VDDL=0", "x"),
        row("A=1 VDDL=0", "x"),
        row("A=1 VDDL=z", "x"),
        row("A=1 VPWR=0", "x"),
        row("A=0 VGND=1", "x"),
    ],
}


# -----------------------------------------------------------------------------
# Simulation
# -----------------------------------------------------------------------------

def tool(name):
    path = shutil.which(name)
    assert path is not None, f"{name} is not on PATH"
    return path


def bench(cell_table, vectors, powered):
    ports = list(cell_table.inputs) + (list(cell_table.supplies) if powered else [])
    output = cell_table.outputs[0]
    connections = [f".{port}({port})" for port in [output] + ports]
    lines = [
        "`timescale 1ns / 1ps",
        "module bench;",
        f"    reg {', '.join(ports)};",
        f"    wire {output};",
        f"    {cell_table.name} device ({', '.join(connections)});",
        "",
        "    initial begin",
    ]
    for number, (values, _) in enumerate(vectors):
        unknown = set(values) - set(ports)
        assert not unknown, f"vector {number} names ports {sorted(unknown)} that this model lacks"
        levels = {port: SUPPLY_LEVELS[port] for port in ports if port in cell_table.supplies}
        levels.update(values)
        for port in ports:
            assert port in levels, f"vector {number} leaves {port} unset"
            lines.append(f"        {port} = 1'b{levels[port]};")
        lines.append(f'        #1 $display("vector %0d %b", {number}, {output});')
    lines += ["        $finish;", "    end", "endmodule", ""]
    return "\n".join(lines)


def simulate(cell, vectors, powered, folder):
    cell_table = lookup(cell)
    model = folder / f"{cell}.v"
    testbench = folder / "bench.v"
    program = folder / "bench.vvp"
    model.write_text(verilog.text(cell_table))
    testbench.write_text(bench(cell_table, vectors, powered))

    defines = ["-DUSE_POWER_PINS"] if powered else []
    compiled = subprocess.run(
        [tool("iverilog"), "-g2005", "-Wall", *defines, "-o", str(program), str(model), str(testbench)],
        capture_output=True, text=True, timeout=60,
    )
    assert compiled.returncode == 0, f"iverilog failed:\n{compiled.stdout}{compiled.stderr}"
    assert not compiled.stderr.strip(), f"iverilog warned:\n{compiled.stderr}"

    ran = subprocess.run([tool("vvp"), "-n", str(program)], capture_output=True, text=True, timeout=60)
    assert ran.returncode == 0, f"vvp failed:\n{ran.stdout}{ran.stderr}"

    found = {}
    for line in ran.stdout.splitlines():
        words = line.split()
        if words[:1] != ["vector"]:
            continue
        assert len(words) == 3, f"unparsed line from vvp: {line}"
        found[int(words[1])] = words[2]
    assert sorted(found) == list(range(len(vectors))), f"vvp printed vectors {sorted(found)}:\n{ran.stdout}"
    return [found[number] for number in range(len(vectors))]


def mismatches(vectors, results):
    return [
        f"{' '.join(f'{port}={level}' for port, level in values.items())}: X is {got}, expected {expected}"
        for (values, expected), got in zip(vectors, results)
        if got != expected
    ]


# -----------------------------------------------------------------------------
# Models
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("cell", sorted(POWERED))
def test_power_pins(cell, tmp_path):
    vectors = POWERED[cell]
    assert mismatches(vectors, simulate(cell, vectors, True, tmp_path)) == []


@pytest.mark.parametrize("cell", sorted(PLAIN))
def test_plain_function(cell, tmp_path):
    vectors = PLAIN[cell]
    assert mismatches(vectors, simulate(cell, vectors, False, tmp_path)) == []


# -----------------------------------------------------------------------------
# Table data
# -----------------------------------------------------------------------------

def test_model_follows_table_not_name():
    # A clamp-0 table under another name gives the same model.
    clamp = lookup("jorel_clamp0_1")
    renamed = dataclasses.replace(clamp, name="jorel_other_1")
    assert verilog.text(renamed) == verilog.text(clamp).replace("jorel_clamp0_1", "jorel_other_1")

    # Moving A into the VDDL domain and flipping the clamp value change the model.
    moved = dataclasses.replace(clamp, supplies=clamp.supplies + ("VDDL",), domains={"A": "VDDL"}, clamp="1")
    text = verilog.text(moved)
    assert "(VDDL === 1'b1) ? A : 1'bx" in text
    assert "isolated ? 1'b1" in text


@pytest.mark.parametrize("change, message", [
    ({"domains": {"B": "VDDL"}},   "not an input"),
    ({"domains": {"A": "VDDL"}},   "not a supply"),
    ({"isolation": "EN"},          "not an input"),
    ({"clamp": ""},                "not 0 or 1"),
])
def test_bad_table(change, message):
    broken = dataclasses.replace(lookup("jorel_clamp0_1"), **change)
    with pytest.raises(verilog.ModelError, match=message):
        verilog.text(broken)
