# =============================================================================
# test_source.py             Device tables and LVS of the source cells
# =============================================================================

import hashlib
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

# The package is not installed in the project venv, so the repository root is
# put on the path for a plain pytest run.
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from jorel import source  # noqa: E402

TOOL_TIMEOUT = 60

# -----------------------------------------------------------------------------
# Expected devices
# -----------------------------------------------------------------------------

# band, gate, drain, source, model, in gate order within each band
EXPECTED = {
    "jorel_clamp0_1": (
        ("n", "A",   "A_N",  "VGND", "nfet_01v8"),
        ("n", "A_N", "X",    "VGND", "nfet_01v8"),
        ("n", "ISO", "X",    "VGND", "nfet_01v8"),
        ("p", "A",   "A_N",  "VPWR", "pfet_01v8"),
        ("p", "A_N", "X_PU", "VPWR", "pfet_01v8"),
        ("p", "ISO", "X",    "X_PU", "pfet_01v8"),
    ),
    "jorel_clamp1_1": (
        ("n", "A",   "X_N",    "VGND",   "nfet_01v8"),
        ("n", "ISO", "X_N",    "VGND",   "nfet_01v8"),
        ("n", "X_N", "X",      "VGND",   "nfet_01v8"),
        ("p", "A",   "X_N",    "X_N_PU", "pfet_01v8"),
        ("p", "ISO", "X_N_PU", "VPWR",   "pfet_01v8"),
        ("p", "X_N", "X",      "VPWR",   "pfet_01v8"),
    ),
    "jorel_lsbuf_lh_cmls_1": (
        ("n", "A",    "A_N",    "VGND",   "nfet_01v8"),
        ("n", "A",    "X_N",    "VGND",   "nfet_01v8"),
        ("n", "A_H",  "X_N",    "VGND",   "nfet_01v8"),
        ("n", "VDDL", "A_H_PD", "VGND",   "nfet_01v8"),
        ("n", "A_N",  "A_H",    "A_H_PD", "nfet_01v8"),
        ("n", "X_N",  "A_H",    "VGND",   "nfet_01v8"),
        ("n", "X_N",  "X",      "VGND",   "nfet_01v8"),
        ("p", "A",    "A_N",    "VDDL",   "pfet_01v8"),
        ("p", "A",    "X_N",    "X_N_PU", "pfet_01v8"),
        ("p", "A_H",  "X_N_PU", "VPWR",   "pfet_01v8"),
        ("p", "X_N",  "A_H_PU", "VPWR",   "pfet_01v8"),
        ("p", "A_N",  "A_H",    "A_H_PU", "pfet_01v8"),
        ("p", "X_N",  "X",      "VPWR",   "pfet_01v8"),
    ),
    "jorel_lsbuf_lh_en_1": (
        ("n", "A",     "A_N",    "VGND",   "nfet_01v8"),
        ("n", "A",     "X_N",    "VGND",   "nfet_01v8"),
        ("n", "A_H",   "X_N",    "VGND",   "nfet_01v8"),
        ("n", "VDDL",  "A_H_PD", "VGND",   "nfet_01v8"),
        ("n", "A_N",   "A_H",    "A_H_PD", "nfet_01v8"),
        ("n", "X_N",   "A_H",    "VGND",   "nfet_01v8"),
        ("n", "ISO",   "X",      "VGND",   "nfet_01v8"),
        ("n", "X_N",   "X",      "VGND",   "nfet_01v8"),
        ("p", "A",     "A_N",    "VDDL",   "pfet_01v8"),
        ("p", "A",     "X_N",    "X_N_PU", "pfet_01v8"),
        ("p", "A_H",   "X_N_PU", "VPWR",   "pfet_01v8"),
        ("p", "X_N",   "A_H_PU", "VPWR",   "pfet_01v8"),
        ("p", "A_N",   "A_H",    "A_H_PU", "pfet_01v8"),
        ("p", "ISO",   "X_PU",   "VPWR",   "pfet_01v8"),
        ("p", "X_N",   "X",      "X_PU",   "pfet_01v8"),
    ),
}

CELLS = sorted(EXPECTED)

PINS = {
    "jorel_clamp0_1":         {"A", "ISO", "X", "vdd", "vss"},
    "jorel_clamp1_1":         {"A", "ISO", "X", "vdd", "vss"},
    "jorel_lsbuf_lh_cmls_1":  {"A", "X", "vdd", "vss", "vddl"},
    "jorel_lsbuf_lh_en_1":    {"A", "ISO", "X", "vdd", "vss", "vddl"},
}

FIELDS = {"name", "model", "w", "l", "d", "g", "s", "b", "band", "column", "x"}

# -----------------------------------------------------------------------------
# Device table
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("cell", CELLS)
def test_device_table(cell):
    rows = source.device_table(cell)
    expected = EXPECTED[cell]

    assert len(rows) == len(expected)
    assert all(set(row) == FIELDS for row in rows)

    found = tuple((row["band"], row["g"], row["d"], row["s"], row["model"]) for row in rows)
    assert found == expected

    for row in rows:
        assert row["b"] == ("VNB" if row["band"] == "n" else "VPB")
        assert row["w"] == pytest.approx(0.84)
        assert row["l"] == pytest.approx(0.15)

    for band in ("n", "p"):
        placed = [row for row in rows if row["band"] == band]
        assert [row["column"] for row in placed] == list(range(len(placed)))
        positions = [row["x"] for row in placed]
        assert positions == sorted(positions)
        assert len(set(positions)) == len(positions)


@pytest.mark.parametrize("cell", CELLS)
def test_nets(cell):
    circuit, _ = source.build(cell)
    external = {net.name for net in circuit.nets if net.external}
    internal = {net.name for net in circuit.nets if not net.external}
    assert external == PINS[cell]
    assert internal == set(source.SOURCES[cell].INTERNAL_NETS)


def test_unknown_cell_is_named():
    with pytest.raises(source.SourceError, match="jorel_nothing_1"):
        source.build("jorel_nothing_1")


def test_failed_build_is_named(monkeypatch):
    def broken():
        raise ValueError("no room for the poly rows")

    monkeypatch.setattr(source.SOURCES["jorel_clamp0_1"], "build", broken)
    with pytest.raises(source.SourceError, match="^jorel_clamp0_1: .*no room"):
        source.build("jorel_clamp0_1")


@pytest.mark.parametrize("cell", CELLS)
def test_source_hash(cell):
    # the digest of a sha256sum listing of the cell's module and the shared files
    files = source.source_files(cell)
    assert Path(source.SOURCES[cell].__file__).resolve() in files
    assert {path.name for path in files} >= {"__init__.py", "common.py"}
    listing = "".join(f"{hashlib.sha256(path.read_bytes()).hexdigest()}  {path.name}\n" for path in files)
    assert source.source_hash(cell) == hashlib.sha256(listing.encode()).hexdigest()


# -----------------------------------------------------------------------------
# LVS
# -----------------------------------------------------------------------------

def kit_file(*parts):
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set"
    path = Path(pdk_root, "sky130A", "libs.tech", *parts)
    assert path.is_file(), f"{path} is missing"
    return path


def run_tool(command, directory):
    tool = shutil.which(command[0])
    assert tool is not None, f"{command[0]} is not on PATH"

    # HOME points into the tmp dir to keep tool start-up files out of the
    # user's home directory.
    environment = dict(os.environ, HOME=str(directory))
    result = subprocess.run(
        [tool, *command[1:]], cwd=directory, env=environment,
        capture_output=True, text=True, timeout=TOOL_TIMEOUT,
    )
    return result.stdout + result.stderr


@pytest.mark.parametrize("cell", CELLS)
def test_lvs(cell, tmp_path):
    magicrc = kit_file("magic", "sky130A.magicrc")
    setup = kit_file("netgen", "sky130A_setup.tcl")

    gds = tmp_path / f"{cell}.gds"
    extracted = tmp_path / f"{cell}.extracted.spice"
    reference = tmp_path / f"{cell}.source.spice"
    report = tmp_path / f"{cell}.lvs.txt"

    source.write_gds(cell, gds)
    reference.write_text(source.spice_netlist(cell))

    # extraction
    script = tmp_path / "extract.tcl"
    script.write_text(
        f"gds read {gds}\n"
        f"load {cell}\n"
        "extract all\n"
        "ext2spice lvs\n"
        f"ext2spice -o {extracted}\n"
        "quit -noprompt\n"
    )
    log = run_tool(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), str(script)],
        tmp_path,
    )
    assert extracted.is_file(), f"magic wrote no netlist:\n{log}"

    # comparison
    log = run_tool(
        [
            "netgen", "-batch", "lvs",
            f"{extracted} {cell}", f"{reference} {cell}",
            str(setup), str(report),
        ],
        tmp_path,
    )
    assert report.is_file(), f"netgen wrote no report:\n{log}"
    text = report.read_text()
    assert "Final result: Circuits match uniquely." in text, text
    assert "Property errors were found." not in text, text
