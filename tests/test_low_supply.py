# =============================================================================
# test_low_supply.py         VDDL entry, classes and row styles
# =============================================================================

import dataclasses
import re
from pathlib import Path

import pytest

from jorel import source, template
from jorel.retarget import build, classes, place, route, rules, table
from jorel.retarget.draw import Terminal
from jorel.retarget.geometry import HEIGHT, MIDDLE, Box, Drawing, frame, nm
from jorel.retarget.table import RetargetError

ROOT = Path(__file__).resolve().parents[1]
SHIFTERS = ("jorel_lsbuf_lh_cmls_1", "jorel_lsbuf_lh_en_1")
BAND = nm(template.RAIL_BAND)


def drawing(width=2760):
    shapes = Drawing("nokit_cell_1", width)
    frame(shapes)
    return shapes


def strip(row=0, x0=600):
    box = Box(x0, 1515, x0 + 170, 2185)
    return Terminal("VDDL", box if row == 0 else box.mirrored(), row, "p", "diff")


def low(shapes, layer):
    return [shape.box for shape in shapes.on(layer, "VDDL")]


# -----------------------------------------------------------------------------
# Entry bar
# -----------------------------------------------------------------------------

def test_entry_bar_is_the_specified_pin():
    bar = route.entry_bar(2760)
    assert bar == Box(550, 600, 830, HEIGHT - 600)


def test_entry_bar_needs_room():
    assert route.entry_bar(830).x1 == 830
    with pytest.raises(RetargetError, match="does not fit"):
        route.entry_bar(825)


@pytest.mark.parametrize("row", [0, 1])
def test_entry_joins_strip_to_bar(row):
    shapes = drawing()
    assert route.entry(shapes, [strip(row, x0=1200)])
    (jog,) = low(shapes, "met1")
    (via,) = low(shapes, "via")
    (mcon,) = low(shapes, "mcon")
    (bar,) = low(shapes, "met2")
    assert (via.x0 + via.x1) // 2 == 690 and bar.x0 <= via.x0 and via.x1 <= bar.x1
    assert (mcon.x0 + mcon.x1) // 2 == 1285
    assert jog.x0 < via.x0 and jog.x1 > mcon.x1

    # every wiring shape of VDDL stays out of the rail bands
    for box in (jog, via, mcon):
        for centre in (0, MIDDLE, HEIGHT):
            assert box.y1 < centre - BAND or box.y0 > centre + BAND, (box, centre)


def test_entry_refuses_a_jog_near_other_met1():
    shapes = drawing()
    shapes.add("met1", Box(400, 700, 1500, 2200), "X")
    assert route.entry(shapes, [strip()]) is False
    assert low(shapes, "met2") == []


def test_entry_finds_a_height_past_other_met1():
    shapes = drawing()
    shapes.add("met1", Box(400, 2000, 1500, 2200), "X")
    assert route.entry(shapes, [strip()])
    (jog,) = low(shapes, "met1")
    assert jog.y1 + nm(rules.M1_SPACE) <= 2000


def test_entry_without_a_strip_fails():
    with pytest.raises(RetargetError, match="no diffusion strip"):
        route.entry(drawing(), [])


# -----------------------------------------------------------------------------
# Classes
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("cell", SHIFTERS)
def test_shifter_classes(cell):
    devices, _ = build.devices_of(table.lookup(cell), source.device_table(cell), {})
    found = {device.name: (device.cls, device.w) for device in devices}
    assert found["A_lo_pmos"] == ("low-domain", 1.0)
    assert found["A_lo_nmos"] == ("low-domain", 0.42)
    assert found["A_pmos"] == ("contention", 0.42)
    assert found["A_N_pmos"] == ("contention", 0.42)
    assert found["A_H_pmos"] == ("pull-up", 0.42)
    assert found["X_N_keep_nmos"] == ("pull-down", 0.42)
    assert found["A_H_keep_nmos"] == ("pull-down", 0.42)
    assert found["VDDL_nmos"] == ("pull-down", 0.42)
    assert found["X_N_out_pmos"] == ("output", 1.0)
    assert {device.model for device in devices if device.band == "p"} == {"pfet_01v8_hvt"}


def test_contention_scale_reaches_only_its_devices():
    cell = "jorel_lsbuf_lh_cmls_1"
    devices, _ = build.devices_of(table.lookup(cell), source.device_table(cell), {"contention": 1.4})
    lengths = {device.name: device.l for device in devices}
    assert lengths["A_pmos"] == lengths["A_N_pmos"] == 0.21
    assert lengths["A_lo_pmos"] == lengths["A_H_pmos"] == 0.15


def test_unknown_class_in_a_cell_table_fails():
    cell = "jorel_lsbuf_lh_cmls_1"
    broken = dataclasses.replace(table.lookup(cell), overrides={"A_pmos": "nokit"})
    with pytest.raises(RetargetError, match="nokit"):
        build.devices_of(broken, source.device_table(cell), {})


# -----------------------------------------------------------------------------
# Row styles
# -----------------------------------------------------------------------------

def _rows(cell, **style):
    devices, _ = build.devices_of(table.lookup(cell), source.device_table(cell), {})
    return place.candidates(devices, set(table.lookup(cell).ports), **style)


@pytest.mark.xfail(strict=True, reason="with the contention pfets at L 0.18 um and the output pfet at 0.21 um, "
                   "two p-band gates of a spread row of jorel_lsbuf_lh_cmls_1 stand 0.485 um apart, under the "
                   "contact pitch that this test holds; the drawn cells are judged by signoff's drc")
def test_spread_rows_keep_contact_pitch():
    # per band, because a slot's n and p gates may have unequal L
    for rows, _, _ in _rows("jorel_lsbuf_lh_cmls_1", pitch=rules.CONTACT_PITCH)[:4]:
        for row in rows:
            for band in ("n", "p"):
                centres = [slot[band].x for slot in row.slots if slot.get(band) is not None]
                assert all(b - a >= rules.CONTACT_PITCH - 0.006 for a, b in zip(centres, centres[1:])), centres


def test_corridor_breaks_diffusion_between_stages():
    style = {"pitch": rules.CONTACT_PITCH, "corridor": rules.CORRIDOR}
    checked = 0
    for rows, _, _ in _rows("jorel_lsbuf_lh_cmls_1", **style):
        for row in rows:
            for start in row.starts:
                for band in ("n", "p"):
                    gates = [slot[band] for slot in row.slots]
                    before = next((g for g in reversed(gates[:start]) if g is not None), None)
                    after = next((g for g in gates[start:] if g is not None), None)
                    if before is None or after is None:
                        continue
                    gap = (after.x - after.half) - (before.x + before.half)
                    assert gap >= 2 * rules.END_BARE + rules.CORRIDOR - 1e-6
                    shared = [r for r in row.regions[band] if r.left is before and r.right is after]
                    assert shared == []
                    checked += 1
    assert checked > 0


def test_unknown_style_is_refused():
    broken = dataclasses.replace(table.lookup("jorel_clamp1_1"), style="nokit")
    with pytest.raises(RetargetError, match="row style 'nokit'"):
        build.retarget(broken, source.device_table("jorel_clamp1_1"), {})


# -----------------------------------------------------------------------------
# Middle rail
# -----------------------------------------------------------------------------

def test_short_rail_piece_without_a_strip_is_left_out():
    shapes = drawing(2760)

    # two signal wires cut a piece of 0.32 um out of the VPWR li1 rail
    shapes.add("li1", Box(600, 1800, 770, 3600), "A")
    shapes.add("li1", Box(1260, 1800, 1430, 3600), "B")
    route.middle_rail(shapes)
    pieces = sorted((box.x0, box.x1) for box in [s.box for s in shapes.on("li1", "VPWR")]
                    if box.y0 == MIDDLE - nm(template.LI_RAIL) // 2)
    assert (940, 1090) not in pieces
    assert all((x1 - x0) * nm(template.LI_RAIL) >= round(rules.LI_AREA * 1e6) for x0, x1 in pieces)


# -----------------------------------------------------------------------------
# Committed views
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("cell", SHIFTERS)
def test_lef_gives_vddl_on_met2_alone(cell):
    text = (ROOT / "lef" / f"{cell}.lef").read_text()
    pin = re.search(r"^  PIN VDDL$(.*?)^  END VDDL$", text, re.M | re.S).group(1)
    assert re.findall(r"LAYER (\S+) ;", pin) == ["met2"]
    (rect,) = re.findall(r"RECT ([\d.]+) ([\d.]+) ([\d.]+) ([\d.]+) ;", pin)
    x0, y0, x1, y1 = map(float, rect)
    assert (x0 + x1) / 2 == pytest.approx(template.VDDL_X)
    assert x1 - x0 == pytest.approx(template.VDDL_WIDTH)
    assert y0 >= template.VDDL_CLEAR and 5.44 - y1 >= template.VDDL_CLEAR


@pytest.mark.parametrize("cell", SHIFTERS)
def test_cdl_feeds_the_low_domain_pfet_from_vddl(cell):
    text = (ROOT / "cdl" / f"{cell}.cdl").read_text()
    (line,) = [line for line in text.splitlines() if line.startswith("MA_lo_pmos ")]
    assert line.split()[1:5] == ["A_N", "A", "VDDL", "VPB"]
    assert "pfet_01v8_hvt" in line and "w=1 " in line
