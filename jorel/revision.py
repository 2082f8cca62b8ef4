# =============================================================================
# revision.py                Commit of the tree for generated documents
# =============================================================================

import subprocess
from pathlib import Path

# Generated and written documents are no input to any run, so a change there
# does not make a run's tree differ from its commit. Without this, each
# generator would flag the other's freshly written output.
DOCUMENTS = ("doc/", "reports/")


class RevisionError(Exception):
    """The commit of the tree cannot be named."""


def changed_paths(status):
    """Paths of `git status --porcelain` lines, both sides of a rename."""
    paths = []
    for line in status.splitlines():
        if not line.strip():
            continue
        if len(line) < 4 or line[2] != " ":
            raise RevisionError(f"unreadable git status line '{line}'")
        paths += [part.strip('"') for part in line[3:].split(" -> ")]
    return paths


def commit(root):
    """git's short name for HEAD at root, with ' with local changes' when a
    file outside the documents differs from it."""
    root = Path(root)
    try:
        name = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True,
                              text=True, check=True).stdout.strip()
        status = subprocess.run(["git", "status", "--porcelain"], cwd=root, capture_output=True, text=True,
                                check=True).stdout
    except OSError as error:
        raise RevisionError(f"cannot run git in {root}: {error.strerror}") from None
    except subprocess.CalledProcessError as error:
        lines = error.stderr.strip().splitlines() or [f"git exits with {error.returncode}"]
        raise RevisionError(f"cannot name the commit of {root}: {lines[-1]}") from None
    if not name:
        raise RevisionError(f"git gives no commit for {root}")

    changes = [path for path in changed_paths(status) if not path.startswith(DOCUMENTS)]
    return f"{name} with local changes" if changes else name
