# =============================================================================
# test_leakage_session.py    Leakage of one cell alone and in the session
# =============================================================================

import re
from pathlib import Path

import pytest

from jorel.characterise import characterise, corners

pytestmark = pytest.mark.built

ROOT  = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
CELL  = "jorel_clamp0_1"


def liberty_leakage(path, cell):
    """{when: W} of one cell's leakage_power groups."""
    text = Path(path).read_text()
    start = text.index(f'cell ("{cell}")')
    end = text.find("\n    cell (", start + 1)
    body = text[start:end if end > 0 else len(text)]
    groups = re.findall(r'leakage_power \(\) \{\s*when : "([^"]+)";\s*value : (\S+);', body)
    assert groups, f"{cell} has no leakage_power groups in {path}"
    return {condition: float(value) * 1e-9 for condition, value in groups}


# The figures of the full session come from the built Liberty. A change of
# the other cells in a session moves the gmin floor at every node, and the
# resolution rule must not turn that into a jump of a cell's own figure.
def test_clamp0_leakage_alone_equals_the_full_session(tmp_path):
    corner = corners.read()["ff"]
    results, _ = characterise([CELL], ["ff"], BUILD / "extracted", tmp_path, jobs=2, log=lambda line: None)
    alone = results["ff"][CELL]

    session = liberty_leakage(BUILD / "lib" / f"jorel__{corner.tag}.lib", CELL)
    asleep = liberty_leakage(BUILD / "lib" / f"jorel__{corner.tag}_sleep.lib", CELL)

    assert set(alone.leakage) == set(session)
    for condition, watts in session.items():
        assert alone.leakage[condition] == pytest.approx(watts, rel=0.01), condition
    assert set(alone.sleep) == set(asleep)
    for condition, watts in asleep.items():
        assert alone.sleep[condition] == pytest.approx(watts, rel=0.01), condition
