# =============================================================================
# test_layers.py             Package layers import one way
# =============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

LOWER = ("characterise", "study")
UPPER = ("jorel.retarget", "jorel.checks", "jorel.cli", "jorel.block")


def modules(package):
    folder = ROOT / "jorel" / package
    return [f"jorel.{package}.{path.stem}".removesuffix(".__init__") for path in sorted(folder.glob("*.py"))]


def loaded_after_import(module):
    probe = ("import sys, importlib\n"
             f"importlib.import_module({module!r})\n"
             "print('\\n'.join(sorted(sys.modules)))\n")
    done = subprocess.run([sys.executable, "-c", probe], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    return done.stdout.split()


@pytest.mark.parametrize("module", [module for package in LOWER for module in modules(package)])
def test_lower_layers_import_nothing_above_them(module):
    above = [name for name in loaded_after_import(module) if name.startswith(UPPER)]
    assert above == [], f"{module} loads {', '.join(above)}"


def test_the_probe_sees_an_upward_import():
    assert "jorel.retarget.table" in loaded_after_import("jorel.retarget.classes")
