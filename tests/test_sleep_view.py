# =============================================================================
# test_sleep_view.py         Sleep view against second simulations
# =============================================================================

import os
import re
import subprocess
from pathlib import Path

import pytest

from jorel.characterise import corners, spice_init

pytestmark = pytest.mark.built

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def sleep_leakage(corner, cell):
    """{when: pW} of one cell in the built sleep view."""
    path = BUILD / "lib" / f"jorel__{corner.tag}_sleep.lib"
    text = path.read_text()
    start = text.index(f'cell ("{cell}")')
    end = text.find("\n    cell (", start + 1)
    body = text[start:end if end > 0 else len(text)]
    groups = re.findall(r'leakage_power \(\) \{\s*when : "([^"]+)";\s*value : (\S+);', body)
    assert groups, f"{cell} has no leakage_power groups in {path}"
    return {condition: float(value) * 1e3 for condition, value in groups}


def simulate(tmp_path, corner, lines, measures):
    """Run a small deck of our own on the extracted netlist and read 'name value' lines."""
    library = PDK / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    deck = [
        "* second simulation of the sleep view",
        f".lib {library} {corner.process}",
        f".temp {corner.temp:g}",
        ".option method=gear itl1=2000",
        *lines,
        ".control",
        *measures,
        ".endc",
        ".end",
    ]
    (tmp_path / "deck.sp").write_text("\n".join(deck) + "\n")
    (tmp_path / ".spiceinit").write_text(spice_init())
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout[-2000:]
    found = dict(re.findall(r"^figure (\S+) (\S+)$", run.stdout, re.M))
    return {name: float(value) for name, value in found.items()}


# -----------------------------------------------------------------------------
# Clamp: each sleep state from a plain operating point
# -----------------------------------------------------------------------------

# The two states differ by more than two, so a swapped condition fails as
# surely as a figure off by a factor of two.
def test_clamp0_sleep_states_against_a_plain_operating_point(tmp_path):
    corner = corners.read()["tt"]
    netlist = BUILD / "extracted" / "jorel_clamp0_1.spice"
    lines = [f".include {netlist}", ".option abstol=1e-18 vntol=1e-9 reltol=1e-5 gmin=1e-17",
             f"Vhigh high 0 {corner.vdd}"]
    for state, level in (("a0", 0), ("a1", corner.vdd)):
        lines += [f"Va_{state} a_{state} 0 {level}", f"Vp_{state} p_{state} high 0", f"Vb_{state} b_{state} high 0",
                  f"x{state} a_{state} high 0 0 b_{state} p_{state} o_{state} jorel_clamp0_1"]
    measures = ["op"]
    for state in ("a0", "a1"):
        measures += [f"let {state} = -(i(vp_{state}) + i(vb_{state})) * {corner.vdd} * 1e12",
                     f'echo "figure {state} $&{state}"']
    simulated = simulate(tmp_path, corner, lines, measures)
    view = sleep_leakage(corner, "jorel_clamp0_1")

    assert view["!A&ISO"] == pytest.approx(simulated["a0"], rel=0.03)
    assert view["A&ISO"] == pytest.approx(simulated["a1"], rel=0.03)
    assert simulated["a1"] > 2 * simulated["a0"]


# -----------------------------------------------------------------------------
# Shifter: the worst state from the end of a long transient of each history
# -----------------------------------------------------------------------------

# The view holds the worst stable state that the seeds find. With a keeper on
# each latch node, the two histories end in the two states, so a plain 10 s
# transient of each at the sleep tolerances gives both. VDDL is then at 0 V,
# so it draws no power.
def test_cmls_sleep_view_against_the_end_of_a_transient(tmp_path):
    corner = corners.read()["ss"]
    netlist = BUILD / "extracted" / "jorel_lsbuf_lh_cmls_1.spice"
    down = f"pwl(0 {corner.vddl} 20n {corner.vddl} 30n 0)"
    lines = [
        f".include {netlist}",
        ".option abstol=1e-18 vntol=1e-9 reltol=1e-5 gmin=1e-17",
        f"Vhigh high 0 {corner.vdd}",
        f"Va1 a1 0 {down}",
        f"Vd d 0 {down}",
    ]
    for history, node in (("0", "0"), ("1", "a1")):
        lines += [f"Vl{history} l{history} d 0", f"Vp{history} p{history} high 0", f"Vb{history} b{history} high 0",
                  f"x{history} {node} l{history} 0 0 b{history} p{history} o{history} jorel_lsbuf_lh_cmls_1",
                  f"Co{history} o{history} 0 5f"]
    lines.append(".tran 1n 10 0 1m")
    measures = ["run"]
    for history in ("0", "1"):
        measures += [
            f"meas tran current_p{history} find i(vp{history}) at=9.99",
            f"meas tran current_b{history} find i(vb{history}) at=9.99",
            f"let total{history} = -(current_p{history} + current_b{history}) * {corner.vdd} * 1e12",
            f'echo "figure total{history} $&total{history}"',
            f"meas tran out{history} find v(o{history}) at=9.99",
            f'echo "figure out{history} $&out{history}"',
        ]
    simulated = simulate(tmp_path, corner, lines, measures)
    view = sleep_leakage(corner, "jorel_lsbuf_lh_cmls_1")

    # X keeps A's last value, each at its rail
    assert abs(simulated["out0"]) < 0.01
    assert abs(simulated["out1"] - corner.vdd) < 0.01
    assert view["!A"] == pytest.approx(max(simulated["total0"], simulated["total1"]), rel=0.05)
