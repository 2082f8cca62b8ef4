# JOREL

JOREL is a library of low-leakage level-shifter and isolation cells for the
SkyWater sky130 process, and the Python retargeter that builds it. Each cell is
drawn as a c4m-flexcell source cell in PDKMaster and rebuilt as a double-height
cell (5.44 um, two 2.72 um rows) that abuts sky130_fd_sc_hd. The goal is the
least leakage in sleep, with the low domain supply VDDL at 0 V and isolation
asserted.

## 1. Use

Two commands do all set-up, build and test.

| command | what it does |
|---|---|
| `make` | creates the venv with the pinned packages and retargets every cell into build/ |
| `make check` | runs the unit tests, the project's own checks and `signoff run signoff/jorel.toml` |

The project needs the tools below on the machine. `.ci/run` installs the
system packages that are missing and stops with a message where a tool is
absent.

| tool | use |
|---|---|
| `signoff` | the project's sign-off command, configured in signoff/jorel.toml |
| Magic, Netgen, KLayout, ngspice | used by the retargeter and by signoff |
| sky130A under `PDK_ROOT` | the process kit (default /opt/pdk) |
| Python 3.11, make | the venv and the build |

Only `SIGNOFF PASS`, the last line of `signoff run`, is signed off. Today the
run ends `SIGNOFF OPEN`, and every item not yet met stands in signoff/pending,
which `.ci/run` prints last.

## 2. Cells

The cells below are built. Widths are whole 0.46 um sites of the jorel_dbl
site, and the area is that of the cell outline.

| cell | function | sites | area (um2) | kit counterpart |
|---|---|---|---|---|
| jorel_clamp0_1 | X = A & !ISO | 3 | 7.5072 | sky130_fd_sc_hd__lpflow_inputiso0p_1 |
| jorel_clamp1_1 | X = A \| ISO | 3 | 7.5072 | sky130_fd_sc_hd__lpflow_inputiso1p_1 |

The other seven cells of the JOREL Architecture (section 2) are listed as
pending.

## 3. Retargeter

`python -m jorel retarget CELL [--glb CLASS=SCALE,...] [--source pdkmaster] [--out DIR]`
writes the GDS, the .mag (saved by Magic from the GDS through
scripts/gds2mag.tcl), the LEF, the CDL written from the retargeted circuit,
the Verilog model and a JSON report. Without `--out` the views go to the
repository's view folders. `make cells` writes them under build/, and
`make views` copies them into cells/, lef/, cdl/ and verilog/, where they are
committed and compared by signoff.

The source is read through PDKMaster, c4m-flexcell and c4m-pdk-sky130 (the
PDKMaster path). The fallback path from committed source tables is not built
yet, so `--source fallback` is refused; each report names the path used.

The project's own checks are `python -m jorel check-rails GDS ...` (rail
ownership) and `python -m jorel check-area CELL ...`, which holds each cell
outline to its area row while signoff measures that row on the drawn bounding
box (see signoff/pending).

## 4. Packages

The venv is built from requirements.txt with the versions below, all served by
PyPI as named in the request.

| package | version |
|---|---|
| PDKMaster | 0.12.1 |
| c4m-flexcell | 0.4.7 |
| c4m-pdk-sky130 | 0.2.7 |
| klayout (Python module) | 0.30.12 |
| pytest | 9.2.0 |

## 5. Repository

| path | content |
|---|---|
| jorel/ | the Python package: source cells, retargeter, views, checks |
| scripts/ | Magic Tcl used by the retargeter |
| cells/, lef/, cdl/, verilog/ | committed views, written by `make views` |
| signoff/ | jorel.toml, the locked jorel.limits.toml, and pending |
| tests/ | pytest; tests/cases/ holds inputs the project writes |
| doc/ | design_review.rst |
