# =============================================================================
# files.py                   Atomic writes of views
# =============================================================================

import os
import tempfile
from pathlib import Path


def replace_atomically(path, write):
    """Call write(temporary path) and rename the result over path; a failure leaves path as it was."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(prefix=f".{path.name}.", dir=path.parent)
    os.close(handle)
    try:
        write(Path(temporary))
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise


def write_text(path, text):
    def save(temporary):
        temporary.write_text(text, encoding="utf-8")

    replace_atomically(path, save)
