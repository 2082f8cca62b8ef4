# =============================================================================
# test_characterise.py       Characteriser figures, pickers and inputs
# =============================================================================

import math
import shutil
from pathlib import Path
from types import SimpleNamespace

import pytest

from jorel.characterise import CharacteriseError, corners, deck, figures, netlist, run_session
from jorel.characterise.figures import FigureError, resolved, worst
from jorel.characterise.plan import PlanError, parse, plan
from jorel.views import liberty

CASES = Path(__file__).parent / "cases" / "characterise"
TT = corners.Corner("tt", "tt", 1.8, 25.0, 1.2)


# -----------------------------------------------------------------------------
# Worst-state picker
# -----------------------------------------------------------------------------

def test_worst_picks_the_greater_in_both_orders():
    assert worst({"A&ISO": 6.8e-12, "!A&ISO": 2.8e-12}) == ("A&ISO", 6.8e-12)
    assert worst({"!A&ISO": 2.8e-12, "A&ISO": 6.8e-12}) == ("A&ISO", 6.8e-12)


def test_worst_of_equal_values_is_the_same_either_way():
    assert worst({"b": 1e-12, "a": 1e-12}) == worst({"a": 1e-12, "b": 1e-12}) == ("a", 1e-12)


@pytest.mark.parametrize("values", [{}, {"A": 0.0}, {"A": -1e-12}, {"A": math.nan}, {"A": math.inf},
                                    {"A": 1e-12, "!A": None}])
def test_worst_refuses_what_is_no_measurement(values):
    with pytest.raises(FigureError):
        worst(values)


# -----------------------------------------------------------------------------
# gmin resolution
# -----------------------------------------------------------------------------

def test_resolved_just_inside_five_percent_takes_the_finer_figure():
    assert resolved({1e-15: 1.0, 1e-16: 0.97, 1e-17: 0.9501, 1e-18: 0.95}, "x") == (0.9501, 1e-17)


def test_resolved_just_past_five_percent_falls_to_the_next_pair():
    value, gmin = resolved({1e-15: 1.0, 1e-16: 0.96, 1e-17: 0.9499, 1e-18: 0.95}, "x")
    assert (value, gmin) == (0.95, 1e-18)


def test_figure_at_the_edge_of_the_band_moves_no_more_than_one_gmin_step():
    # the same figure in two sessions, with its 1e-15 value just inside and
    # just past the band; only the pair that resolves changes
    finer = {1e-16: 0.2400, 1e-17: 0.2330, 1e-18: 0.2329}
    inside, _ = resolved({1e-15: 0.2440, **finer}, "x")
    past, _ = resolved({1e-15: 0.2453, **finer}, "x")
    assert abs(0.2440 - 0.2330) < 0.05 * 0.2440 < abs(0.2453 - 0.2330)
    assert abs(inside - past) <= abs(finer[1e-17] - finer[1e-18]) + 1e-12


def test_resolved_past_five_percent_in_every_pair_fails():
    with pytest.raises(FigureError, match="unresolved"):
        resolved({1e-15: 1.0, 1e-16: 0.96, 1e-17: 0.9499, 1e-18: 0.9119}, "x")


def test_resolved_moving_up_counts_too():
    with pytest.raises(FigureError, match="unresolved"):
        resolved({1e-15: 1.0, 1e-17: 1.0501}, "x")
    assert resolved({1e-15: 1.0, 1e-17: 1.0499}, "x") == (1.0499, 1e-17)


def test_resolved_needs_two_settings_a_hundredfold_apart():
    with pytest.raises(FigureError, match="hundredfold"):
        resolved({1e-15: 1.0, 1e-16: 1.0}, "x")


def test_resolved_refuses_a_zero_figure():
    with pytest.raises(FigureError):
        resolved({1e-15: 0.0, 1e-17: 0.0}, "x")


# -----------------------------------------------------------------------------
# Plans
# -----------------------------------------------------------------------------

def test_arc_senses_and_side_states():
    senses = {cell: {arc.pin: (arc.sense, arc.side) for arc in plan(cell).arcs}
              for cell in ("jorel_clamp0_1", "jorel_clamp1_1", "jorel_lsbuf_lh_en_1")}
    assert senses["jorel_clamp0_1"] == {"A": ("positive_unate", (("ISO", False),)),
                                        "ISO": ("negative_unate", (("A", True),))}
    assert senses["jorel_clamp1_1"] == {"A": ("positive_unate", (("ISO", False),)),
                                        "ISO": ("positive_unate", (("A", False),))}
    assert senses["jorel_lsbuf_lh_en_1"]["ISO"] == ("negative_unate", (("A", True),))


def test_sleep_cases():
    assert [name for name, _, _ in plan("jorel_clamp1_1").sleep] == ["a0", "a1"]
    cmls = plan("jorel_lsbuf_lh_cmls_1")
    assert cmls.low_inputs == ("A",)
    assert [(name, state, prior) for name, state, prior in cmls.sleep] == [
        ("from_a0", (("A", False),), (("A", False),)),
        ("from_a1", (("A", False),), (("A", True),)),
    ]
    en = plan("jorel_lsbuf_lh_en_1")
    assert {state for _, state, _ in en.sleep} == {(("A", False), ("ISO", True))}


def test_input_that_never_reaches_the_output_fails(monkeypatch):
    # ISO is planned first, before A is found to pass in both of its side states
    table = SimpleNamespace(function="A&(ISO|!ISO)", inputs=("ISO", "A"), outputs=("X",),
                            supplies=("VGND", "VNB", "VPB", "VPWR"), isolation="ISO")
    monkeypatch.setattr("jorel.characterise.plan.lookup", lambda cell: table)
    with pytest.raises(PlanError, match="the input ISO never reaches X"):
        plan("nokit_dead_1")


@pytest.mark.parametrize("text", ["A&", "A|(ISO", "A ISO", "!", "A$B", ""])
def test_garbled_function_fails(text):
    with pytest.raises(PlanError):
        parse(text)


# -----------------------------------------------------------------------------
# Corners and kit grids
# -----------------------------------------------------------------------------

def test_corner_tags_follow_the_kit():
    table = corners.read()
    assert [table[name].tag for name in ("tt", "ss", "ff")] == ["tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95"]


def test_kit_grid():
    text = (CASES / "kit_grid.lib").read_text()
    assert corners.grid(text, "nokit_inv_1") == ((0.01, 0.1, 1.5), (0.0005, 0.005))


@pytest.mark.parametrize("cell", ["nokit_falling_1", "nokit_missing_1"])
def test_kit_grid_refuses_a_falling_index_or_a_missing_cell(cell):
    with pytest.raises(corners.CornerError):
        corners.grid((CASES / "kit_grid.lib").read_text(), cell)


def test_corners_of_a_garbled_limits_file(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 25\n')
    with pytest.raises(corners.CornerError, match="vddl|params"):
        corners.read(path)


# -----------------------------------------------------------------------------
# Extracted netlists
# -----------------------------------------------------------------------------

def test_netlist_internal_nets(tmp_path):
    shutil.copy(CASES / "good.spice", tmp_path / "nokit_cell_1.spice")
    read = netlist.read("nokit_cell_1", tmp_path)
    assert read.ports == ("A", "ISO", "VGND", "VNB", "VPB", "VPWR", "X")
    assert read.internal == ("a_n", "x_pu")
    assert read.devices == 3


@pytest.mark.parametrize("case, message", [(None, "no extracted netlist"), ("garbled.spice", "device line"),
                                           ("unended.spice", "no complete"), ("good.spice", "not nokit_other_1")])
def test_netlist_missing_or_garbled(tmp_path, case, message):
    cell = "nokit_other_1" if case == "good.spice" else "nokit_cell_1"
    if case:
        shutil.copy(CASES / case, tmp_path / f"{cell}.spice")
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.read(cell, tmp_path)


# -----------------------------------------------------------------------------
# Results of a session
# -----------------------------------------------------------------------------

def test_results_read():
    text = "corner tt\nleak.g15.k0.VPWR -1.5e-12\nend\n"
    assert figures.read_results(text, ["leak.g15.k0.VPWR"], "tt") == {"leak.g15.k0.VPWR": -1.5e-12}


@pytest.mark.parametrize("text, message", [
    ("corner tt\nend\n", "missing"),
    ("corner tt\nleak.x \nend\n", "unreadable"),
    ("corner tt\nleak.x Error\nend\n", "no number"),
    ("corner tt\nleak.x 1\nleak.x 2\nend\n", "twice"),
    ("corner tt\nleak.x 1\n", "end early"),
    ("corner ss\nleak.x 1\nend\n", "start"),
    ("corner tt\nleak.x nan\nend\n", "finite"),
    ("corner tt\nleak.x 1\nleak.y 2\nend\n", "unexpected"),
    ("", "start"),
])
def test_results_garbled_or_missing(text, message):
    with pytest.raises(FigureError, match=message):
        figures.read_results(text, ["leak.x"], "tt")


# -----------------------------------------------------------------------------
# Figures of a synthetic session
# -----------------------------------------------------------------------------

GRID = {"sky130_fd_sc_hd__lpflow_inputiso0p_1": ((0.01, 0.1, 0.5), (0.001, 0.05))}


def _session(tmp_path):
    shutil.copy(CASES / "good.spice", tmp_path / "jorel_clamp0_1.spice")
    text = (tmp_path / "jorel_clamp0_1.spice").read_text().replace("nokit_cell_1", "jorel_clamp0_1")
    (tmp_path / "jorel_clamp0_1.spice").write_text(text)
    cell = plan("jorel_clamp0_1")
    netlists = {cell.cell: netlist.read(cell.cell, tmp_path)}
    return cell, deck.build(TT, [cell], netlists, GRID)


def _values(cell, session, leak=-1e-12, charge=-2e-14):
    """Results as a clean run would give them: X at its rails, every current as given."""
    values = {}
    outputs = {instance.name: (TT.vdd if cell.output_value(state) else 0.0)
               for _, state, instance in session.leakage}
    firsts, held = {}, {}
    for runs in session.arcs.values():
        for run in runs:
            for instance, _, _ in run.instances:
                if run.hidden:
                    state = tuple((pin, dict(run.arc.side).get(pin, False)) for pin in cell.inputs)
                    held[instance.name] = TT.vdd if cell.output_value(state) else 0.0
                firsts[instance.name] = TT.vdd if run.arc.sense == "positive_unate" else 0.0
    for key in session.expected:
        parts = key.split(".")
        name = parts[2] if parts[0] != "arc" else parts[2]
        if key.endswith((".VPWR", ".VPB", ".VDDL")):
            values[key] = charge if parts[0] == "arc" else leak
        elif parts[0] == "leak" and parts[-1] == "out":
            values[key] = outputs[name]
        elif parts[0] == "leak":
            values[key] = 0.9
        elif parts[0] == "sleep":
            values[key] = 0.0
        elif parts[-1].startswith("out_") and name in held:
            values[key] = held[name]
        elif parts[-1] == "out_first":
            values[key] = firsts[name]
        elif parts[-1] == "out_second":
            values[key] = TT.vdd - firsts[name]
        elif parts[-1].startswith("delay"):
            values[key] = 1e-10
        elif parts[-1].startswith("slew"):
            values[key] = 5e-11
        elif parts[-1] == "input_first":
            values[key] = -3e-18
        elif parts[-1] == "input_second":
            values[key] = 3e-18
        else:
            raise AssertionError(f"no value for {key}")
    return values


def test_figures_of_a_clean_run(tmp_path):
    cell, session = _session(tmp_path)
    result = figures.compute(session, _values(cell, session), {name: grid[0] for name, grid in GRID.items()})
    clamp = result["jorel_clamp0_1"]

    # leakage: 1 pA from each of VPWR and VPB at 1.8 V
    assert clamp.leakage["A&!ISO"] == pytest.approx(3.6e-12)

    # energy by hand: 20 fC at 1.8 V is 36 fJ, less leakage over the window,
    # less C V^2 on the rising edge only
    arc = next(arc for arc in clamp.arcs if arc.pin == "A")
    t1, t2, stop = session.windows[("light", 0)]
    rise = 36e-15 - 3.6e-12 * (t2 - t1) * 1e-9 - 0.001e-12 * 1.8 ** 2
    fall = 36e-15 - 3.6e-12 * (stop - t2) * 1e-9
    assert arc.tables["rise_power"][0][0] == pytest.approx(rise * 1e12)
    assert arc.tables["fall_power"][0][0] == pytest.approx(fall * 1e12)
    assert arc.tables["cell_rise"][0][0] == pytest.approx(0.1)

    # 3 aC over 1.8 V
    assert clamp.capacitance["A"] == (pytest.approx(3e-18 / 1.8 * 1e12), pytest.approx(3e-18 / 1.8 * 1e12))


def _first_key(session, ending):
    return next(key for key in session.expected if key.endswith(ending))


def test_output_just_past_its_settling_limit_fails(tmp_path):
    cell, session = _session(tmp_path)
    grids = {name: grid[0] for name, grid in GRID.items()}
    values = _values(cell, session)
    key = next(key for key in session.expected if key.startswith("arc.0.l0") and key.endswith("out_second"))
    values[key] = figures.SETTLED * TT.vdd * 0.99
    figures.compute(session, values, grids)
    values[key] = figures.SETTLED * TT.vdd * 1.01
    with pytest.raises(FigureError, match="ends the"):
        figures.compute(session, values, grids)


def test_sleep_state_keeps_its_worst_history_in_both_orders():
    cell = plan("jorel_lsbuf_lh_cmls_1")
    state = (("A", False),)
    for first, second in ((2e-12, 7e-12), (7e-12, 2e-12)):
        cells = {}
        figures.add_sleep(cells, cell, "tt", "from_a0", state, [first, 1e-12])
        figures.add_sleep(cells, cell, "tt", "from_a1", state, [second])
        result = cells["jorel_lsbuf_lh_cmls_1"]
        assert result.sleep == {"!A": 7e-12}
        assert result.sleep_cases == {"from_a0": max(first, 1e-12), "from_a1": second}
        assert result.sleep_states["from_a0"] == sorted([first, 1e-12])


def test_leakage_state_at_the_wrong_rail_fails(tmp_path):
    cell, session = _session(tmp_path)
    values = _values(cell, session)
    key = next(key for key in session.expected if key.startswith("leak.g15") and key.endswith(".out")
               and values[key] == 0.0)
    values[key] = TT.vdd
    with pytest.raises(FigureError, match="not at its rail"):
        figures.compute(session, values, {name: grid[0] for name, grid in GRID.items()})


def test_unresolved_leakage_fails(tmp_path):
    cell, session = _session(tmp_path)
    values = _values(cell, session)
    for key in session.expected:
        if key.startswith(("leak.g17", "leak.g18")) and key.endswith(".VPB"):
            values[key] = -2e-12
    with pytest.raises(FigureError, match="unresolved"):
        figures.compute(session, values, {name: grid[0] for name, grid in GRID.items()})


def test_negative_slew_fails(tmp_path):
    cell, session = _session(tmp_path)
    values = _values(cell, session)
    values[_first_key(session, "slew_rise")] = -1e-12
    with pytest.raises(FigureError, match="no measurement"):
        figures.compute(session, values, {name: grid[0] for name, grid in GRID.items()})


# -----------------------------------------------------------------------------
# ngspice runs that go wrong
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("body, message", [
    ("echo 'corner tt' > results.txt; echo end >> results.txt", "missing"),
    ("echo 'doAnalyses: TRAN:  Timestep too small'; exit 0", "too small"),
    ("exit 3", "exit status 3"),
    ("exit 0", "wrote no"),
    ("echo 'corner tt' > results.txt", "end early"),
])
def test_ngspice_output_missing_or_garbled(tmp_path, fake_ngspice, body, message):
    cell, session = _session(tmp_path)
    with pytest.raises(CharacteriseError, match=message):
        run_session(session, tmp_path / "run", ngspice=fake_ngspice(body))


def test_missing_ngspice(tmp_path):
    cell, session = _session(tmp_path)
    with pytest.raises(CharacteriseError, match="not installed"):
        run_session(session, tmp_path / "run", ngspice="nokit-ngspice")


# -----------------------------------------------------------------------------
# Sleep view
# -----------------------------------------------------------------------------

def test_sleep_view_holds_the_worst_state_and_vddl_at_zero(tmp_path):
    cell, session = _session(tmp_path)
    result = figures.compute(session, _values(cell, session), {name: grid[0] for name, grid in GRID.items()})
    result["jorel_clamp0_1"].sleep = {"!A&ISO": 2.0e-12, "A&ISO": 7.0e-12}
    text = liberty.sleep_text("jorel__tt_025C_1v80_sleep", TT, [cell], result, {"jorel_clamp0_1": 7.5072}, "test")
    assert 'voltage_map ("VDDL", 0);' in text
    assert "cell_leakage_power : 0.007;" in text
    assert "timing ()" not in text and "internal_power" not in text
    result["jorel_clamp0_1"].sleep = {"A&ISO": 7.0e-12, "!A&ISO": 2.0e-12}
    again = liberty.sleep_text("jorel__tt_025C_1v80_sleep", TT, [cell], result, {"jorel_clamp0_1": 7.5072}, "test")
    assert again == text


# -----------------------------------------------------------------------------
# Power of a two-supply cell
# -----------------------------------------------------------------------------

def test_vddl_current_counts_at_its_level(tmp_path):
    text = (CASES / "good.spice").read_text().replace("nokit_cell_1 A ISO VGND", "jorel_lsbuf_lh_cmls_1 A VDDL VGND")
    (tmp_path / "jorel_lsbuf_lh_cmls_1.spice").write_text(text)
    cell = plan("jorel_lsbuf_lh_cmls_1")
    grids = {cell.grid_cell: ((0.01, 0.1), (0.001, 0.05))}
    session = deck.build(TT, [cell], {cell.cell: netlist.read(cell.cell, tmp_path)}, grids)
    values = _values(cell, session)

    # 2 pA leaves the cell into VDDL
    for key in session.expected:
        if key.endswith(".VDDL") and not key.startswith("arc"):
            values[key] = 2e-12
    result = figures.compute(session, values, {cell.grid_cell: grids[cell.grid_cell][0]})["jorel_lsbuf_lh_cmls_1"]

    # awake, VDDL at 1.2 V takes power back
    assert result.leakage["A"] == pytest.approx(2 * 1e-12 * 1.8 - 2e-12 * 1.2)


def test_missing_kit_spice_set_up(tmp_path, fake_ngspice, monkeypatch):
    cell, session = _session(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(CharacteriseError, match="ngspice set-up"):
        run_session(session, tmp_path / "run", ngspice=fake_ngspice("exit 0"))


def test_delay_just_past_its_window_fails(tmp_path):
    cell, session = _session(tmp_path)
    grids = {name: grid[0] for name, grid in GRID.items()}
    values = _values(cell, session)
    key = next(key for key in session.expected if key.startswith("arc.0.l0") and key.endswith("delay_rise"))
    t1, t2, _ = session.windows[("light", 0)]
    values[key] = (t2 - t1) * 1e-9 * 0.99
    figures.compute(session, values, grids)
    values[key] = (t2 - t1) * 1e-9 * 1.01
    with pytest.raises(FigureError, match="window"):
        figures.compute(session, values, grids)


def test_input_energy_of_a_held_toggle(tmp_path):
    cell, session = _session(tmp_path)
    grids = {name: grid[0] for name, grid in GRID.items()}
    values = _values(cell, session)
    clamp = figures.compute(session, values, grids)["jorel_clamp0_1"]

    # A toggles under ISO = 1: 20 fC at 1.8 V less leakage, and no load charge
    condition, slews, rise, fall = clamp.input_power["A"]
    t1, t2, stop = session.windows[("light", 0)]
    assert condition == "ISO"
    assert rise[0] == pytest.approx((36e-15 - 3.6e-12 * (t2 - t1) * 1e-9) * 1e12)
    assert fall[0] == pytest.approx((36e-15 - 3.6e-12 * (stop - t2) * 1e-9) * 1e12)

    # X that leaves its held value by more than the settling limit fails
    key = next(key for key in session.expected if key.startswith("arc.0.h") and key.endswith("out_first"))
    values[key] = figures.SETTLED * TT.vdd * 1.01
    with pytest.raises(FigureError, match="not held"):
        figures.compute(session, values, grids)


# -----------------------------------------------------------------------------
# Liberty attributes of the committed library
# -----------------------------------------------------------------------------

LIB = Path(__file__).resolve().parents[1] / "lib" / "jorel__tt_025C_1v80.lib"


def _cell_text(cell):
    text = LIB.read_text()
    start = text.index(f'cell ("{cell}")')
    end = text.find("\n    cell (", start + 1)
    return text[start:end if end > 0 else len(text)]


def _pin_text(cell, pin):
    body = _cell_text(cell)
    start = body.index(f'pin ("{pin}")')
    end = body.find("\n        pin (", start + 1)
    return body[start:end if end > 0 else len(body)]


def test_library_maps_vddl():
    assert 'voltage_map ("VDDL", 1.2);' in LIB.read_text()


@pytest.mark.parametrize("cell", ["jorel_lsbuf_lh_cmls_1", "jorel_lsbuf_lh_en_1"])
def test_shifter_attributes(cell):
    body = _cell_text(cell)
    assert "is_level_shifter : true;" in body and "level_shifter_type : LH;" in body
    assert 'pg_pin ("VDDL")' in body
    pin = _pin_text(cell, "A")
    assert 'input_signal_level : "VDDL";' in pin and 'related_power_pin : "VDDL";' in pin


@pytest.mark.parametrize("cell, down", [("jorel_clamp0_1", "(!VPWR+VGND)"), ("jorel_clamp1_1", "(!VPWR+VGND)"),
                                        ("jorel_lsbuf_lh_en_1", "(!VPWR+VGND)"),
                                        ("jorel_lsbuf_lh_cmls_1", "(!VDDL+!VPWR+VGND)")])
def test_isolation_and_power_down(cell, down):
    body = _cell_text(cell)
    assert f'power_down_function : "{down}";' in _pin_text(cell, "X")
    isolates = cell != "jorel_lsbuf_lh_cmls_1"
    assert ("is_isolation_cell : true;" in body) == isolates
    if isolates:
        assert "isolation_cell_enable_pin : true;" in _pin_text(cell, "ISO")
        assert 'related_power_pin : "VPWR";' in _pin_text(cell, "ISO")


# -----------------------------------------------------------------------------
# Load groups
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("load, group", [
    (0.0149, "light"), (0.015, "heavy"), (0.0999, "heavy"), (0.1, "bulk"), (0.36, "bulk"),
])
def test_each_load_goes_to_its_group(load, group):
    assert deck.group_of(load) == group


def test_a_group_without_loads_has_no_circuit(tmp_path):
    cell, session = _session(tmp_path)
    assert set(session.arcs) == {"light", "heavy"}
    assert "bulk.cir" not in session.files


def test_the_largest_loads_get_the_longest_window(tmp_path):
    shutil.copy(CASES / "good.spice", tmp_path / "jorel_clamp0_1.spice")
    text = (tmp_path / "jorel_clamp0_1.spice").read_text().replace("nokit_cell_1", "jorel_clamp0_1")
    (tmp_path / "jorel_clamp0_1.spice").write_text(text)
    cell = plan("jorel_clamp0_1")
    grids = {cell.grid_cell: ((0.01,), (0.001, 0.05, 0.36))}
    session = deck.build(TT, [cell], {cell.cell: netlist.read(cell.cell, tmp_path)}, grids)
    heavy = session.windows[("heavy", 0)]
    bulk = session.windows[("bulk", 0)]
    assert bulk[1] - bulk[0] > 60 > heavy[1] - heavy[0]


def test_the_last_gmin_is_reached_by_a_transient_from_the_point_above(tmp_path):
    cell, session = _session(tmp_path)
    main = session.files[deck.MAIN]
    control = main.split(".control", 1)[1]
    last = f"option gmin={deck.GMINS['leak'][-1]:g}"
    after = control.split(last, 1)[1]
    assert after.lstrip().startswith(f"tran 1n {deck.LEAK_SETTLE_S:g} 0 {deck.LEAK_STEP_S:g}")
    assert "#branch[last]" in after.split("destroy all", 1)[0]
    assert "\nop\n" not in after.split("destroy all", 1)[0]
    seeded = [line for line in main.splitlines() if line.startswith(".nodeset")]
    assert seeded and all(line.replace(".nodeset", ".ic") in main for line in seeded)
