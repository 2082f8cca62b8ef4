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
| `make` | creates the venv with the pinned packages, retargets every cell into build/, characterises the extracted cells into build/lib and places and routes the xdom block into build/block |
| `make check` | runs the unit tests, the project's own checks, the characterisation tests, the block's checks, simulation and timing, and `signoff run signoff/jorel.toml` |

The project needs the tools below on the machine. `.ci/run` installs the
system packages that are missing and stops with a message where a tool is
absent.

| tool | use |
|---|---|
| `signoff` | the project's sign-off command, configured in signoff/jorel.toml |
| Magic, Netgen, KLayout, ngspice | used by the retargeter and by signoff |
| Icarus Verilog (`iverilog`, `vvp`) | the unit tests of the Verilog models and the block's isolation simulation |
| OpenROAD-flow-scripts under `FLOW_HOME`, with OpenROAD, Yosys and OpenSTA | the xdom block (default /opt/orfs/flow) |
| ngspice | `jorel characterise`, with the kit's own ngspice set-up (libs.tech/ngspice/spinit) |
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
| jorel_lsbuf_lh_cmls_1 | X = A, A from the VDDL domain | 9 | 22.5216 | sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1 |
| jorel_lsbuf_lh_en_1 | X = A & !ISO, A from the VDDL domain | 9 | 22.5216 | lsbuf_lh_isowell_tap_1 followed by lpflow_inputiso0p_1 |

Both shifters are contention-mitigated: a series pfet on each cross-coupled
pull-up is gated by the same low-domain signal as the pull-down below it. The
VDDL inverter that makes A_N sits in the shared VPWR n-well, and VDDL enters on
a met2 bar 0.28 um wide at x = 0.69 um, from 0.6 um to 4.84 um. In
jorel_lsbuf_lh_en_1 a NOR2 of X_N and ISO drives X, so ISO holds X at 0
whatever A and VDDL do. VDDL must not exceed VPWR by more than 0.2 V.

The cells are specified at the corners tt (25 C), ss (100 C) and ff (-40 C)
only, at each corner's own supplies and with VDDL at 1.08 V under VPWR at
1.95 V (JOREL Architecture, section 3). Slow transistors at -40 C are not
covered. There a falling edge through either shifter is many times slower
than at ss and 100 C, and the xdom block fails at its 20 ns clock with VDDL at
1.08 V under VPWR at 1.95 V.

In sleep both pull-downs of the latch are off, so each latch node carries a
keeper nfet gated by the other (X_N_keep_nmos on A_H, A_H_keep_nmos on X_N).
The latch then keeps the value that A had before sleep, and every node that
drives a gate is held by a device in strong inversion. Without the keeper on
X_N, the first cut kept X_N at 0.617 V from A = 1, held by leakage alone, and
drew 1.79 uW at tt. A_N floats in sleep, between VDDL and VGND at 0 V, and the
junction of the VDDL pfet's drain with the VPWR n-well lifts it to 0.31 V at
ss. A_N_nmos therefore sits in series with VDDL_nmos, whose gate is VDDL, so
the path is hard off in sleep. Without it the state from A = 1 drew 367 pW at
ss. The table below gives the state that each history enters, from the
characteriser's sleep runs on the extracted cells (`make characterise`), and
the kit's lowest stable state from the sleep bench of the `signoff run` that
doc/kit_comparison.rst was written from. Each figure is the worst stable state
that the history reaches, in pW.

| cell | history | tt (pW) | ss (pW) | ff (pW) |
|---|---|---|---|---|
| jorel_lsbuf_lh_cmls_1 | A = 0 | 0.379 | 18.0 | 0.925 |
| jorel_lsbuf_lh_cmls_1 | A = 1 | 0.379 | 18.0 | 0.925 |
| jorel_lsbuf_lh_en_1 | A = 0 | 0.112 | 14.1 | 0.161 |
| jorel_lsbuf_lh_en_1 | A = 1 | 0.112 | 14.1 | 0.0541 |
| kit lsbuf_lh_isowell_tap_1, lowest stable state | | 3.79 | 34.6 | 8.44 |
| kit lsbuf_lh_isowell_tap_1 into lpflow_inputiso0p_1, lowest | | 10.6 | 42.8 | 27.2 |

Each history but one finds both states through its seeds, so both report
the same worst state. The exception is jorel_lsbuf_lh_en_1 from A = 1 at ff,
whose stable states stay at or below 0.0541 pW, while the history from A = 0
finds a 0.161 pW state there. Before the gate-length study the worst states
were 2.96, 18.0 and 9.72 pW (cmls) and 2.95, 16.0 and 9.72 pW (en), nearly all
of it at ff the GIDL of the 1.0 um output pfet into the n-well, which L 0.21 um
(cmls) and 0.25 um (en) cut by an order of magnitude.

Both shifters are 9 sites wide (22.52 um2), 0.64 (cmls) and 0.53 (en) of the
kit counterparts' area. They were 8 sites wide before the gate-length study,
whose longer pfets need the ninth site (section 4, Gate-length
study). In the class study at a2ac15f the worst delay ratio to the kit is
1.697, 1.837 and 1.574 (cmls) and 1.845, 1.955 and 1.760 (en) at tt, ss and
ff, against a limit of 2.

The other five cells of the JOREL Architecture (section 2) are listed as
pending.

Each cell is defined once, in the table (`TABLE = CellTable(...)`) of its
source module jorel/source/NAME.py, where NAME is the cell name without
jorel_. The CellTable class and the entries that the cells share are in
jorel/source/cell.py. The Makefile, the block, the retargeter, the sleep
bench, the kit comparison and the delay, swing and sequence decks read their
cells from these tables, and `python3 -m jorel.source` prints the list. A new
cell is added with the files below.

| file | change |
|---|---|
| jorel/source/NAME.py | new source module, with the source cell and its TABLE |
| signoff/pending | a row for every item of the cell that is not met yet |
| blocks/xdom/rtl/xdom.v, blocks/xdom/domains.toml | an instance of the cell in the block, and its [[cell]] entry as a crossing cell |

`make benches` then regenerates the delay, swing and sequence decks in
benches/ and signoff/jorel_cells.toml, which signoff/jorel.toml includes and
which holds the cell list, the VDDL bias of the cells with a low-domain input
and the bench entries that name cells. [[rebuilt]] compares both with the
ones just generated. tests/test_cell_lists.py holds the generated entries and
blocks/xdom/domains.toml equal to the tables, so a missing entry fails the
unit tests. The source table and the views are written by `make tables` and
`make views`. The block must use the cell, because signoff's routed check
wants every cell of the library in a routed block and `jorel check-crossings`
fails where a library cell is not used (section 5).

## 3. Retargeter

`python -m jorel retarget CELL [--glb CLASS=SCALE,...] [--widths CLASS.BAND=W,...] [--source pdkmaster|fallback] [--out DIR] [--times FILE]`
writes the GDS, the .mag (saved by Magic from the GDS through
scripts/gds2mag.tcl), the LEF, the CDL written from the retargeted circuit
and a JSON report. `--times` also writes the time of each step and the
placements tried, as JSON. Without `--out` the views go to the repository's view
folders. `make cells` writes them under build/ (the .mag views in
build/mag/), and `make views` copies them, with the Liberty and Verilog of
section 4, into mag/, lef/, cdl/, lib/ and verilog/, where they are committed
and compared by signoff. The folders are named as in the kit's libs.ref. The
Verilog model is written by the characteriser, because its delays come from
the Liberty.

`--glb` multiplies the gate length of a device class by a scale of at least
1.0, and `--widths` sets the width of a class in one band in um. The classes
are output, pull-up, pull-down, contention, low-domain and stack, and a class
written as CLASS.BAND (output.p, for example) covers one band only. Both
options apply on top of the cell table's own settings (section 4, Gate-length
study), and a class given whole replaces the table's entries for both of its
bands.

The device table of each cell is read by one of the two paths below. Both give
byte-equal views, and the report names the path used and the reason for a
fallback.

| path | device table from | used |
|---|---|---|
| pdkmaster | the source cell, built through PDKMaster, c4m-flexcell and c4m-pdk-sky130 | with `--source pdkmaster`, and first without `--source` |
| fallback | sources/CELL.json, read without importing PDKMaster or c4m | with `--source fallback`, or without `--source` when the PDKMaster path fails to import or build |

Without `--source` a fallback is logged on stderr. `make` and `make check` pass
`--source $(SOURCE)`, which is pdkmaster unless set, so a PDKMaster that does
not load stops them instead of falling back. `make SOURCE=fallback` builds from
the tables.

The tables in sources/ are written by the PDKMaster path through
`python -m jorel source-tables [CELL ...] [--out DIR]`. `make sources` writes
one for every source cell under build/sources/, and `make tables` copies them
into sources/, where they are committed. Each table holds a SHA-256 hash of
`jorel/source/__init__.py`, `jorel/source/common.py` and the cell's module, and
the fallback path refuses a table that is missing, garbled or written from
other source files. The tables must therefore be rewritten with every change to
those files, and the unit tests compare each committed table with the
PDKMaster path.

The placement search tries every split of the stages between the two rows,
packed as the kit's cells are, with the gates spread for their contacts, or
with a break in the diffusion between stages for an li1 crossing. It starts at
the narrowest width that any placement fits and widens the cell one site at a
time, up to five sites wider. At each width it routes up to 4 placements on li1
alone, as the kit's cells are wired, and then up to 16 with met1 crossings,
corridor placements first, then spread and packed ones. A placement gets two
routing attempts, the second with the net that failed routed first, or with
the next set of gate contacts where that net already led. Only a placement
whose gate contacts all find a legal place counts. These counts bound the
search, so a narrower placement that routes can still be missed. A cell table
may fix the row style or a starting width, and no cell's table does.

The router is an A* search on a 10 nm grid over li1 and met1. Its inner loops,
the search and the walk over each row's gate contact sets, are C in
jorel/retarget/search.c, which `make setup` compiles with plain `-O2` into
jorel/retarget/_search.so. A missing or stale library stops the retargeter.
The C search pops its states in the same order as the Python search that it
replaced, so the routes are the same, and tests/test_route_search.py compares
both on small cases. The source build loads c4m-pdk-sky130's technology and
standard-cell modules without the package's `__init__`, which would build
the whole IO library of c4m-flexio on import.

`make bench-retarget` retargets each cell once, one after another on core 0,
and prints the wall time, the time of the source build, the placement, the
routing and the views, the placements and attempts tried, and the widths
tried and found. The table below is from a run at the commit that added the
compiled search, on the 8-core CI machine with no other job running. A
second run straight after gave wall times of 2.6, 2.3, 17.9 and 16.2 s. The
commit before it took 23.3, 10.2, 270 and 265 s for the same cells, one after
another on one core, with the shifters at their fixed 9 sites in the corridor
style.

| cell | wall (s) | source (s) | place (s) | route (s) | views (s) | placements | attempts | widths tried (sites) | width (sites) |
|---|---|---|---|---|---|---|---|---|---|
| jorel_clamp0_1 | 1.9 | 0.3 | 0.0 | 0.2 | 0.6 | 5 | 13 | 3 | 3 |
| jorel_clamp1_1 | 1.7 | 0.3 | 0.0 | 0.1 | 0.6 | 1 | 1 | 3 | 3 |
| jorel_lsbuf_lh_cmls_1 | 18.4 | 0.4 | 1.3 | 15.1 | 0.8 | 74 | 220 | 5 to 8 | 8 |
| jorel_lsbuf_lh_en_1 | 18.3 | 0.4 | 0.9 | 15.4 | 0.8 | 53 | 158 | 5 to 8 | 8 |

The Verilog model of each cell is written from its function table. Without
`USE_POWER_PINS` it holds the plain function. With it, the model follows the
supplies as the kit's lpflow models do, and the table gives the isolation
enable, its clamp value and the supply of each low-domain input. The cases
are listed below, and the first that holds decides X.

| condition | X |
|---|---|
| VPWR not 1 or VGND not 0 | x |
| ISO asserted | the clamp value (0, or 1 for jorel_clamp1_1), whatever A and VDDL are |
| A from the VDDL domain, VDDL not 1, ISO not asserted | x |
| otherwise | the function, with a floating input read as x |

The shifter models are pessimistic on purpose. With VDDL off, an
unisolated crossing gives x in a gate-level simulation, so it is flagged
there. `jorel characterise` writes the models, and their specify delays are
copied from the typical corner's Liberty at the grid point nearest the delay
bench (0.1225 ns input slew, third load).

The project's own checks are `python -m jorel check-rails GDS ...` (rail
ownership) and `python -m jorel check-area CELL ...`, which holds each cell
outline to its area row while signoff measures that row on the drawn bounding
box (see signoff/pending).

Every signal pin is on li1 and must hold an mcon that OpenROAD's detailed
router can drop from met1. The mcon is centred on a met1 horizontal track and
on an li1 track, lies inside one li1 rectangle of the pin's LEF port, and its
met1 pad keeps the met1 spacing from the rails, the OBS and every other pin,
laid either way round. The retargeter places each input's gate contact so
that its li1 pad holds such an mcon, drawing the pad out where the channel
is too low, and keeps other nets' met1 clear of the pad. An output whose
strips and wires hold no such point gets an li1 tab. `python -m jorel
check-access LEF ...` (`make check-access`) judges the LEF views by this rule
and also accepts an x on a met1 vertical track. Those tracks move with the
site, so the retargeter does not rely on them. The numbers below come from
the sky130hd platform's make_tracks.tcl and the L1M1_PR via of its technology
LEF.

| item | value (um) |
|---|---|
| li1 tracks, x | 0.23 + 0.46 k |
| met1 tracks, y | 0.17 + 0.34 k |
| met1 tracks, x | 0.17 + 0.34 k |
| mcon | 0.17 by 0.17 |
| met1 pad of L1M1_PR | 0.29 by 0.23, turned in L1M1_PR_R |
| met1 spacing | 0.14 |

`python -m jorel check-sleep-nodes --points DIR NETLIST ...` (`make
check-sleep-nodes`) reads the stable sleep states that the characteriser
found for each cell, corner and history, with ngspice's threshold of every
device there, and fails where a node that drives a gate (or is an output) and
that channels join to rails at different potentials is not held. A node is
held when a device in strong inversion (gate overdrive at least 0.2 V past its
threshold) joins it to a rail or to a node so held. A node inside a series
stack that drives no gate is not judged, and neither is a node that reaches
only rails at 0 V, such as A_N in sleep. The kit's
lpflow_lsbuf_lh_isowell_tap_1 entering sleep from A = 0 fails it at
a_620_911, which is left between off devices.

## 4. Characterisation

`python -m jorel characterise [CELL ...] [--corners tt,ss,ff]` reads the
netlists that `signoff extract` writes into build/extracted and runs one
ngspice session per corner, the corners in parallel, each with one thread.
A session holds three circuits: the leakage states with VDDL on, and the arcs
at light and at heavy loads, which take a 5 ps and a 25 ps step. The sleep
cases run beside the sessions, as many at once as there are cores. Tables use
the index grid and thresholds of each cell's kit counterpart. `make
characterise` runs extraction and characterisation, and `make lib` copies the
results into lib/ and verilog/, where [[rebuilt]] compares them.

| file | content |
|---|---|
| lib/jorel__tt_025C_1v80.lib, _ss_100C_1v60, _ff_n40C_1v95 | delay, slew, energy of X's edges and of each input edge that leaves X held (with its `when`), capacitance, and leakage in every input state with VDDL on |
| lib/jorel__CORNER_sleep.lib | leakage in sleep only, with VDDL at 0 V in its voltage_map |
| verilog/CELL.v | the model of section 3, with delays from the tt Liberty |

Leakage is the power drawn from VPWR, VPB and VDDL. With VDDL on, a state is
resolved where a hundredfold smaller gmin moves it by less than 5%, from 1e-15
to 1e-17, else from 1e-16 to 1e-18, and an unresolved figure stops the run.
The figure written is the one at the smaller gmin of the pair that resolves,
so a figure at the edge of the 5% band moves by no more than one step of gmin
when a change of other cells in the session changes the pair. The last
gmin, 1e-18, is reached by a 10 s transient from the point found at 1e-17, as
in the sleep runs. An operating point there left a node held by leakage alone
wherever Newton first converged, and with every cell in one circuit it put
jorel_clamp1_1 in state !A&ISO at ff at 0.885 pW against 0.167 pW at 1e-17.
The gmin
steps and solver options of the session are
explained in jorel/characterise/deck.py, section "Solver settings".

Sleep is analysed one case at a time, a case being one cell entering sleep
from one history, each in an ngspice run of its own on one thread. The deck
sets its own tolerances (abstol 1e-18, vntol 1e-9, reltol 1e-5) and gmin. The
reasons for them, and for reaching gmin 1e-19 by a transient, are given in
jorel/characterise/sleep.py, sections "Method" and "Deck". The steps of a
case are listed below.

| step | run |
|---|---|
| entry | a 10 s transient: ISO rises from 10 to 11 ns, then VDDL and a low-domain A ramp to 0 V from 20 to 30 ns |
| seeds | operating points at gmin 1e-17 seeded from the entry's end and from every combination of the latch nodes at 0 V and at VPWR |
| merge | seeds whose points lie within 1 mV at every node are one state, and each state is run once from here on |
| gmin 1e-19 | a 10 s transient at gmin 1e-19 from the state, whose end is the state's point there |
| stability | a transient with each latch node moved 10 mV toward the other rail, with steps of at most 1 ms; the state is stable when every node comes back within 1 mV, and the run stops there or fails the state after 10 s |
| figure | every stable state must move by less than 5% between the two gmins, and the worst one, at gmin 1e-19, is the case's figure |

A cell without latch nodes has nothing to displace, and its one state counts as
stable. The sleep view holds the worst stable state of each input state over
both histories, and build/characterise/points/CELL.json holds every stable
state with its node voltages and each device's threshold, for `jorel
check-sleep-nodes`.

Characterisation of the four cells at three corners, the sleep runs
included, took 279 s on 8 cores in `make` and 567 s on 2 cores (`taskset -c
0,1 python -m jorel characterise`), against the 9 minutes on 8 cores of the
JOREL Architecture (section 12). Both gave byte-equal Liberty files.
`.ci/run` prints the time of every stage.

The benches in benches/ (sleep, swing, delay, sequence) run each cell beside
its kit counterpart. Swing, delay and sequence are ngspice decks generated
from the cell tables by `jorel bench-decks`. `make bench-decks` writes them
into build/benches/, `make benches` copies them into benches/, and
[[rebuilt]] compares the committed decks with the generated ones. The sleep
bench, benches/sleep.py, is a signoff command that runs the sleep method above
on every cell and kit chain from each history, several runs at once, and
prints the figures of the table below. The kit's lsbuf_lh_isowell_tap_1 into
lpflow_inputiso0p_1 is run once and serves both shifters, of which
jorel_lsbuf_lh_cmls_1 counts the shifter alone. `make kit-comparison` writes
doc/kit_comparison.rst from the benches of the last `signoff run`.

| figure | meaning |
|---|---|
| CELL_leak_a0_pw, CELL_leak_a1_pw | worst stable state from each history (for a clamp, A held at 0 or VPWR) |
| CELL_leak_pw | the worse of the two |
| CELL_kit_leak_a0_pw, _a1_pw, CELL_kit_leak_pw | the same for the kit counterpart |
| CELL_kit_low_pw | the kit counterpart's lowest stable state, for the shifters |
| CELL_leak_ratio | CELL_leak_pw over CELL_kit_low_pw for a shifter, over CELL_kit_leak_pw for a clamp |
| CELL_states_a0, _a1, CELL_kit_states_a0, _a1 | number of stable states found |
| CELL_hold_mv | X from its clamp value, worst stable state |
| CELL_latch_mv | latch nodes from their nearest rail, worst stable state |

A shifter is set against the kit's lowest state, because the kit shifter
entering sleep from A = 0 can keep a_620_911 between off devices, and that
state draws about 2.9 nW at tt, which would flatter any ratio.

### Gate-length study

The lengths of each cell's device classes come from measured sleep leakage.
`make glb-classes` sweeps single devices across the model bins at tt, ss and
ff, then retargets, extracts and measures variants of each central cell that
change one class (a class in one band, such as output.p) at a time. A change
is taken where it lowers the worst-state sleep leakage at the cell's worst
corner by more than 0.5%, raises it at no corner by more than 0.5%, and keeps
the delay row, the area row and every leakage row. The cell tables hold the
lengths that the run at a2ac15f chose, listed below, and doc/glb_classes.rst
holds its tables. Every other class keeps the source's 0.15 um.

The run chose L 0.17 um for the output pfet of jorel_clamp0_1 and 0.18 um for
its pull-ups, which would take its ratios to 0.655, 0.698 and 0.673. With the
output pfet at 0.17 um, however, the node X_PU between the NOR2's series
pfets has two operating points in state !A&!ISO at ff, with VDDL on: 87.2 fW
from a plain operating point of the cell alone, and 2.05 pW where the
characteriser's session seeds it at 0 V. X_PU drives no gate and is held by
leakage alone, and the characteriser rejects the state as unresolved. The
cell therefore keeps its source lengths, and its ratios at tt, ss and ff are
those of the signoff run in doc/kit_comparison.rst.

| cell | class lengths (um) | sites | sleep leakage over the kit's at tt, ss, ff |
|---|---|---|---|
| jorel_clamp0_1 | none (see below) | 3 | 0.9919, 0.7962, 0.9999 |
| jorel_clamp1_1 | pull-up.p 0.17 | 3 | 0.867, 0.994, 0.889 |
| jorel_lsbuf_lh_cmls_1 | contention.p 0.18, output.p 0.21 | 9 | 0.100, 0.519, 0.110 |
| jorel_lsbuf_lh_en_1 | contention.p 0.25, output.p 0.25, pull-down.n 0.17, pull-up.p 0.25 | 9 | 0.011, 0.331, 0.006 |

The clamps must stay 3 sites wide for their area rows, and two gates around a
shared contact fit 3 sites only up to L1 + L2 = 0.32 um, so most longer
lengths are out of reach there. The output nfet of jorel_clamp1_1 (0.65 um)
leaks least at 0.15 um at ss, where it carries most of the cell's leakage, so
that cell stays close to the kit at ss. The class study runs for about 40
minutes on 8 cores and is not part of `make check`.

`make glb` is the settings study of the request: every core cell at settings
1.0, 1.2 and 1.4, each of which multiplies every class length of the cell
table, so 1.0 is the default build. Each variant is retargeted and extracted
by `signoff extract` in its own run folder under build/glb and measured by the
sleep bench's method and the delay bench at the three corners, with the
leakage also at ss and ff at 125 C as study columns that are not signed off.
The kit counterparts are measured beside them from their own extracted
netlists. `make check` runs it, [[rebuilt]] holds doc/glb_study.rst equal to
the table just made, and `make glb-doc` copies a new one there. Where a longer
setting does not lower a cell's leakage at a signed-off corner, the table
lists a miss, and the run fails unless signoff/pending holds a row
plan:study:glb:CELL for exactly the cells that miss.

## 5. Block

The block xdom in blocks/xdom/ places and routes every built cell beside
sky130_fd_sc_hd cells in two power domains. It is the [routed] block of
signoff/jorel.toml and the example for users.

| part | content | supply |
|---|---|---|
| low domain | a 6-bit counter that counts while en is high and clears while it is low, in a band of four rows at the bottom of the core | VDDL |
| high domain | the ISO register and the six capture registers | VPWR |
| bits 0 and 1 | jorel_lsbuf_lh_en_1 | VPWR, VDDL |
| bits 2 to 5 | jorel_lsbuf_lh_cmls_1, then jorel_clamp0_1 (bits 2, 4) or jorel_clamp1_1 (bits 3, 5) | VPWR, VDDL |
| clock and enable into the low domain | sky130_fd_sc_hd__buf_1 in the band, standing in for jorel_lsbuf_hl_1 | VDDL |

The flow is OpenROAD-flow-scripts on sky130hd, configured in
blocks/xdom/config.mk, with the JOREL views of build/ as ADDITIONAL_LEFS,
ADDITIONAL_LIBS and ADDITIONAL_GDS and the jorel_dbl site as
ADDITIONAL_SITES. `make block-gds` writes the GDS with Magic from build/mag/,
and the block's cell list is read from the cell tables. The domain modules
are kept through synthesis, so every instance name starts with low/ or high/.
The block's own Tcl does the rest, in the order below.

| script | step |
|---|---|
| floorplan.tcl | the LOW region over the band, whose top edge is a VGND rail; the low domain's instances in its group; the crossing cells fixed in one column on the band's edge, each shifter with its clamp, and the two buffers under them |
| pdn.tcl | global connections and one VPWR and VGND grid (met1 rails, met4 and met5 straps) |
| vddl.tcl | the band's rails, via stacks and strap ends moved onto VDDL, the VDDL pin on met4, and the band's cells on VDDL |
| keepout.tcl, strap.tcl | the track of the VDDL strap kept clear while cells are placed and routed |
| cts.tcl | clock buffers that serve only the low domain moved into the band |
| finish.tcl | every cell's VPWR and VPB on the supply of the row it stands in, and the met2 VDDL strap from the band's top VDDL rail up through the crossing cells' VDDL pins |

VDDL leaves the band on that met2 strap alone. pdngen cannot draw a VDDL
domain over a band that spans the core, and check_placement refuses the
enable-gated shifters under a met2 supply wire, so the grid is moved onto VDDL
by script and the strap is drawn last. signoff/pending records both.

| target | what it does |
|---|---|
| `make block-synth` | synthesis only; `make check-crossings` then checks its netlist |
| `make block-pdn` | floorplan and power grid, with the strap, to build/block/xdom_pdn.def |
| `make block` | the whole flow, after check-crossings; build/block/results/sky130hd/xdom/base/6_final.* |
| `make check-vddl` | `jorel check-vddl` on the final DEF (DEF=... for another) |
| `make sim-xdom` | the isolation simulation of the routed netlist with power pins (blocks/xdom/sim/) |
| `make block-timing` | OpenSTA at tt and ss, written to reports/xdom_timing.md |

`jorel check-crossings` fails where a net driven in one domain is read in the
other domain except through a crossing cell listed in blocks/xdom/domains.toml,
where ISO comes from the low domain, where a plain shifter's output is read by
anything but a clamp, and where a cell of the library is not used.
`jorel check-vddl` fails where a VDDL wire, via or pin outside the LOW region
is on a layer other than met2. The simulation runs the counter with VDDL on,
then asserts ISO, turns VDDL off and requires q = 101000 on every cycle, and
counts again after VDDL returns. The timing report times the low domain on the
kit's nearest low-voltage views, because the low-domain library is not built
yet.

## 6. Use in an ORFS design

The cells are double-height (5.44 um) and stand on the jorel_dbl site, 0.46 by
5.44 um. A design of one's own on the sky130hd platform of
OpenROAD-flow-scripts takes them through the settings below, which
blocks/xdom/config.mk sets for the block from the views in build/.

| setting | value |
|---|---|
| ADDITIONAL_LEFS | lef/jorel_site.lef and lef/CELL.lef of every cell |
| ADDITIONAL_LIBS | lib/jorel__tt_025C_1v80.lib |
| ADDITIONAL_GDS | CELL.gds of every cell, written by Magic from mag/CELL.mag through scripts/mag2gds.tcl, as `make block-gds` does from build/mag/ |
| ADDITIONAL_SITES | jorel_dbl |

ORFS passes ADDITIONAL_SITES to initialize_floorplan, which then lays out
jorel_dbl rows beside the unithd rows. A cell must stand with its lower edge
on a VGND rail, an even number of unithd rows above the core's lower edge, as
floorplan.tcl places the block's crossing cells (R0). pdngen's followpins
would put VPWR on the top edge of a jorel_dbl row, which is a VGND rail, so
pdn.tcl removes those rows before the grid is defined and vddl.tcl
(POST_PDN_TCL) creates them again after pdngen. The VDDL pin of the
shifters needs a global connection of its own, which pdn.tcl adds.

An instance marked with set_dont_touch before global_connect keeps its supply
pins unconnected. OpenROAD warns ODB-0383 and skips it. In an openroad run on
the block's 2_1_floorplan.odb with set_dont_touch on one flip-flop before
global_connect, its VGND, VNB, VPB and VPWR pins stayed on no net. The xdom
block calls no set_dont_touch.
floorplan.tcl (FOOTPRINT_TCL) fixes the crossing cells by placement status
FIRM only, and pdn.tcl (PDN_TCL) runs global_connect after it, so the
connection reaches every instance. The block's scripts, in the order of the
table in section 5, are the reference for a design of one's own.

## 7. Packages

The venv is built from requirements.txt with the versions below. PyPI serves
PDKMaster, c4m-flexcell and c4m-pdk-sky130 under the names of JOREL
Architecture section 5, so no substitute package is used.

| package | version |
|---|---|
| PDKMaster | 0.12.1 |
| c4m-flexcell | 0.4.7 |
| c4m-pdk-sky130 | 0.2.7 |
| klayout (Python module) | 0.30.12 |
| pytest | 9.2.0 |

## 8. Repository

The repository holds the folders below.

| path | content |
|---|---|
| jorel/ | the Python package: source cells with their cell tables, retargeter, views, characteriser, checks, study |
| scripts/ | Magic Tcl used by the retargeter and the block (gds2mag.tcl, mag2gds.tcl) |
| mag/, lef/, cdl/ | committed views, written by `make views` |
| lib/, verilog/ | committed Liberty and Verilog models, written by `make lib` |
| sources/ | source tables of the fallback path, written by `make tables` |
| benches/ | testbenches that signoff runs on the extracted cells: sleep.py, and the delay, swing and sequence decks that `make benches` writes |
| blocks/xdom/ | the two-domain block: RTL, SDC, ORFS configuration, floorplan and power Tcl, domains, simulation and timing scripts |
| reports/ | xdom_timing.md, written by `make block-timing` |
| signoff/ | jorel.toml, jorel_cells.toml (written by `make benches`), the locked jorel.limits.toml, lowkit.limits.toml and jorel_gap.limits.toml, and pending |
| tests/ | pytest; tests/cases/ holds inputs the project writes, tests/faults/ the planted faults |
| doc/ | design_review.rst, kit_comparison.rst, glb_study.rst (written by `make glb-doc`) and glb_classes.rst (written by `make glb-classes`) |
