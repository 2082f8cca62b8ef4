# =============================================================================
# test_glb_devices.py        Device leakage sweep of the gate-length study
# =============================================================================

import os
import re
import subprocess
from pathlib import Path

import pytest

from jorel import characterise
from jorel.characterise import corners
from jorel.study import devices
from jorel.study.devices import NFET, PFET, Device, DeviceError, Row

TT = corners.Corner("tt", "tt", 1.8, 25.0, 1.2)
SS = corners.Corner("ss", "ss", 1.6, 100.0, 1.08)
FF = corners.Corner("ff", "ff", 1.95, -40.0, 1.32)

SMALL = Device(NFET, 0.42, 0.15)
LARGE = Device(PFET, 1.0, 0.15)


def values_for(device, corner, leaks, on=1e-4):
    """Raw currents of one device drawing leaks[gmin] W off and on A on.
    A pfet takes a fifth of its power through the source and the rest
    through the body."""
    roles = devices.LEAKS[device.model]
    shares = {"drain": 1.0, "source": 0.2, "body": 0.8}
    values = {}
    for gmin, watts in leaks.items():
        for role in roles:
            values[devices.key(gmin, device, role)] = -shares[role] * watts / corner.vdd
        values[devices.key(gmin, device, "on")] = -on
    return values


def results_text(corner, expected, value=-1e-12):
    return "\n".join([f"devices {corner.name}", *(f"{key} {value:g}" for key in expected), "end", ""])


# -----------------------------------------------------------------------------
# Grid and deck
# -----------------------------------------------------------------------------

def test_grid_covers_every_model_width_and_length():
    assert len(devices.DEVICES) == 2 * 5 * 12
    assert {device.model for device in devices.DEVICES} == {NFET, PFET}
    assert SMALL.geometry == "w=0.42 l=0.15 ad=0.1092 as=0.1092 pd=1.36 ps=1.36"
    assert LARGE.geometry == "w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52"


def test_deck_senses_the_live_pins_of_an_nfet_and_a_pfet():
    text, expected = devices.deck(FF, [SMALL, LARGE])
    lines = text.splitlines()

    # nfet off and on
    assert "Vd0 d0 0 1.95" in lines
    assert f"Xoff0 d0 0 0 0 {NFET} {SMALL.geometry}" in lines
    assert f"Xon0 dn0 gn0 0 0 {NFET} {SMALL.geometry}" in lines

    # pfet off and on
    assert {"Vs1 s1 0 1.95", "Vb1 b1 0 1.95", "Vg1 g1 0 1.95"} <= set(lines)
    assert f"Xoff1 0 g1 s1 b1 {PFET} {LARGE.geometry}" in lines
    assert f"Xon1 0 0 sn1 bn1 {PFET} {LARGE.geometry}" in lines

    # tolerances and both gmins
    assert ".option abstol=1e-18 vntol=1e-9 reltol=1e-5 itl1=2000 method=gear pivrel=1e-2 gmin=1e-17" in lines
    assert "set num_threads=1" in lines
    control = lines[lines.index(".control"):]
    assert [line for line in control if line.startswith("option gmin") or line == "op"] == \
        ["option gmin=1e-17", "op", "option gmin=1e-19", "op"]
    for source in ("vd0", "von0", "vs1", "vb1", "von1"):
        assert sum(f"= {source}#branch" in line for line in control) == 2
    assert len(expected) == 2 * (2 + 3)
    assert f"g19.{LARGE.label}.body" in expected


def test_deck_refuses_a_model_outside_the_sweep():
    with pytest.raises(DeviceError, match="neither"):
        devices.deck(FF, [Device("sky130_fd_pr__nfet_01v8_lvt", 0.42, 0.15)])


# -----------------------------------------------------------------------------
# Results and runs
# -----------------------------------------------------------------------------

def run_fake(tmp_path, fake_ngspice, text):
    saved = tmp_path / "saved.txt"
    saved.write_text(text)
    ngspice = fake_ngspice(f"cp {saved} {devices.RESULTS}")
    return devices.run(FF, [SMALL, LARGE], tmp_path / "run", None, ngspice=ngspice)


def test_whole_results_are_read(tmp_path, fake_ngspice):
    _, expected = devices.deck(FF, [SMALL, LARGE])
    values = run_fake(tmp_path, fake_ngspice, results_text(FF, expected))
    assert set(values) == set(expected)


def test_results_with_a_missing_line_fail(tmp_path, fake_ngspice):
    _, expected = devices.deck(FF, [SMALL, LARGE])
    with pytest.raises(DeviceError, match="corner ff: 1 figures are missing"):
        run_fake(tmp_path, fake_ngspice, results_text(FF, expected[1:]))


def test_results_with_a_garbled_line_fail(tmp_path, fake_ngspice):
    _, expected = devices.deck(FF, [SMALL, LARGE])
    text = results_text(FF, expected).replace(f"{expected[3]} -1e-12", f"{expected[3]} -1e-1x2")
    with pytest.raises(DeviceError, match="no number"):
        run_fake(tmp_path, fake_ngspice, text)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(characterise, "spice_init", lambda: "set ngbehavior=hsa\n")
    with pytest.raises(DeviceError, match="not installed"):
        devices.sweep([FF], tmp_path, 1, [SMALL], ngspice=str(tmp_path / "no-ngspice"))


def test_command_fails_in_one_line_without_ngspice(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(characterise, "spice_init", lambda: "set ngbehavior=hsa\n")
    monkeypatch.setenv("PATH", str(tmp_path))
    out = tmp_path / "devices.rst"
    assert devices.main(["--work", str(tmp_path / "work"), "--jobs", "2", "--out", str(out)]) == 1
    message = capsys.readouterr().err.strip().splitlines()
    assert len(message) == 1 and "ngspice is not installed" in message[0]
    assert not out.exists()


# -----------------------------------------------------------------------------
# Resolution
# -----------------------------------------------------------------------------

def test_power_adds_the_pfet_source_and_body():
    found = devices.row(LARGE, FF, values_for(LARGE, FF, {1e-17: 5e-12, 1e-19: 5e-12}, on=2e-4))
    assert found == Row(PFET, 1.0, 0.15, "ff", pytest.approx(5e-12), pytest.approx(2e-4))


def test_leakage_just_inside_and_just_past_five_percent():
    for device in (SMALL, LARGE):
        kept = devices.row(device, FF, values_for(device, FF, {1e-17: 1e-12, 1e-19: 1.04e-12}))
        assert kept.leak_w == pytest.approx(1.04e-12)
        with pytest.raises(DeviceError, match=f"{re.escape(device.label)} at ff: the leakage is unresolved"):
            devices.row(device, FF, values_for(device, FF, {1e-17: 1e-12, 1e-19: 1.06e-12}))


def test_femtowatt_leakage_may_move_less_than_one_femtowatt():
    kept = devices.row(SMALL, FF, values_for(SMALL, FF, {1e-17: 3e-15, 1e-19: 3.9e-15}))
    assert kept.leak_w == pytest.approx(3.9e-15)
    with pytest.raises(DeviceError, match="unresolved"):
        devices.row(SMALL, FF, values_for(SMALL, FF, {1e-17: 3e-15, 1e-19: 5e-15}))


def test_an_off_device_that_draws_no_power_fails():
    with pytest.raises(DeviceError, match="draws no power"):
        devices.row(SMALL, FF, values_for(SMALL, FF, {1e-17: -2e-16, 1e-19: -2e-16}))


# -----------------------------------------------------------------------------
# Candidates
# -----------------------------------------------------------------------------

def rows(table, model=NFET, width=0.65):
    """Rows from {L: (W at tt, W at ss)}."""
    return [Row(model, width, length, corner, watts, 1e-4)
            for length, figures in table.items() for corner, watts in zip(("tt", "ss"), figures)]


def test_candidates_keep_lengths_no_worse_anywhere_and_the_best_at_each_corner():
    # 0.18 is best at tt and worse at ss, 0.25 better at both and best at ss,
    # and 0.21 lies between without being best at either
    found = rows({0.15: (10e-12, 100e-12), 0.18: (8e-12, 120e-12), 0.21: (9.5e-12, 110e-12),
                  0.25: (9e-12, 90e-12)})
    assert devices.candidates(found, NFET, 0.65, [TT, SS]) == [0.15, 0.18, 0.25]


def test_candidates_with_the_corners_reversed():
    found = rows({0.15: (10e-12, 100e-12), 0.18: (12e-12, 80e-12), 0.21: (11e-12, 95e-12),
                  0.25: (9e-12, 90e-12)})
    assert devices.candidates(found, NFET, 0.65, [TT, SS]) == [0.15, 0.18, 0.25]
    assert devices.candidates(found, NFET, 0.65, ["tt"]) == [0.15, 0.25]


def test_candidates_take_the_shorter_length_in_a_tie():
    found = rows({0.15: (10e-12, 100e-12), 0.18: (8e-12, 120e-12), 0.25: (8e-12, 130e-12)})
    assert devices.candidates(found, NFET, 0.65, [TT, SS]) == [0.15, 0.18]
    found = rows({0.15: (10e-12, 100e-12), 0.18: (10e-12, 100e-12), 0.25: (11e-12, 130e-12)})
    assert devices.candidates(found, NFET, 0.65, [TT, SS]) == [0.15, 0.18]


def test_candidates_keep_only_the_class_asked_for():
    found = rows({0.15: (10e-12, 100e-12), 0.25: (9e-12, 90e-12)}) + \
        rows({0.15: (10e-12, 100e-12), 0.30: (1e-12, 1e-12)}, width=0.42)
    assert devices.candidates(found, NFET, 0.65, [TT, SS]) == [0.15, 0.25]
    with pytest.raises(DeviceError, match="no leakage at L 0.15"):
        devices.candidates(found, PFET, 0.65, [TT, SS])


# -----------------------------------------------------------------------------
# Tables
# -----------------------------------------------------------------------------

def test_render_gives_a_table_per_class_in_picowatts_and_microamperes():
    found = rows({0.15: (12.3456e-12, 100e-12), 0.18: (8e-12, 0.5e-12)}) + \
        rows({0.15: (1e-12, 2e-12)}, model=PFET, width=1.0)
    text = devices.render(found, [TT, SS])
    assert text.count(".. table::") == 2
    assert f".. table:: {NFET}, W 0.65 um" in text
    assert re.search(r"^   0\.15 +12\.35 +100\.0 +100\.0$", text, re.M)
    assert re.search(r"^   0\.18 +8\.000 +0\.5000 +100\.0$", text, re.M)
    assert not text.lstrip().startswith(("=", "-"))


# -----------------------------------------------------------------------------
# Against a second simulation
# -----------------------------------------------------------------------------

@pytest.mark.sim
def test_pfet_leakage_against_a_plain_operating_point(tmp_path):
    # A missing body share or a power counted twice moves the figure far
    # past the 1% allowed here.
    corner = corners.read()["ff"]
    found = devices.sweep([corner], tmp_path / "sweep", 1, [LARGE])
    assert [(row.model, row.w, row.l, row.corner) for row in found] == [(PFET, 1.0, 0.15, "ff")]

    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    folder = tmp_path / "plain"
    folder.mkdir()
    (folder / ".spiceinit").write_text(characterise.spice_init())
    (folder / "plain.sp").write_text("\n".join([
        "* plain operating point of one off pfet",
        f".lib {library} ff",
        f".temp {corner.temp:g}",
        ".option abstol=1e-18 vntol=1e-9 reltol=1e-5 gmin=1e-19",
        f"Vsource source 0 {corner.vdd}",
        f"Vbody body 0 {corner.vdd}",
        f"Vgate gate 0 {corner.vdd}",
        f"X1 0 gate source body {PFET} w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52",
        ".control",
        "op",
        f"let watts = -(i(vsource) + i(vbody)) * {corner.vdd}",
        'echo "figure watts $&watts"',
        ".endc",
        ".end",
        "",
    ]))
    run = subprocess.run(["ngspice", "-b", "plain.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout[-2000:]
    plain = float(re.search(r"^figure watts (\S+)$", run.stdout, re.M)[1])

    assert plain > 0
    assert found[0].leak_w == pytest.approx(plain, rel=0.01)
