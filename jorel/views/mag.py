# =============================================================================
# mag.py                     Magic .mag view from the GDS
# =============================================================================

import os
import shutil
import subprocess
import tempfile
from pathlib import Path

from .files import replace_atomically

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "scripts" / "gds2mag.tcl"


class MagicError(Exception):
    """Magic failed to read the GDS or to save the .mag."""


def magicrc():
    pdk_root = os.environ.get("PDK_ROOT", "")
    path = Path(pdk_root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not pdk_root or not path.is_file():
        raise MagicError(f"no sky130A magicrc under PDK_ROOT ({pdk_root or 'unset'})")
    return path


def write(gds_path, cell, ports, path):
    if shutil.which("magic") is None:
        raise MagicError("magic is not on PATH")
    rcfile = magicrc()
    with tempfile.TemporaryDirectory(prefix="jorel-mag-") as folder:
        environment = dict(os.environ, GDS=str(Path(gds_path).resolve()), CELL=cell,
                           FOLDER=folder, PORTS=" ".join(ports), HOME=folder)
        done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(SCRIPT)],
                              cwd=folder, env=environment, capture_output=True, text=True, timeout=120)
        saved = Path(folder) / f"{cell}.mag"
        if done.returncode != 0 or not saved.is_file():
            tail = (done.stderr or done.stdout).strip().splitlines()[-3:]
            raise MagicError(f"{cell}: magic could not save the .mag ({'; '.join(tail)})")
        replace_atomically(path, lambda temporary: shutil.copyfile(saved, temporary))
