# =============================================================================
# conftest.py                Shared fixtures of the tests
# =============================================================================

import stat
import subprocess

import pytest


@pytest.fixture
def fake_ngspice(tmp_path):
    """A stand-in for ngspice: a shell script with the given body, by path."""
    def write(body):
        path = tmp_path / "fake-ngspice"
        path.write_text("#!/bin/sh\n" + body + "\n")
        path.chmod(path.stat().st_mode | stat.S_IEXEC)
        return str(path)

    return write


def run_git(tree, *words):
    return subprocess.run(["git", "-c", "user.name=jorel", "-c", "user.email=jorel@localhost", *words], cwd=tree,
                          capture_output=True, text=True, check=True).stdout.strip()


@pytest.fixture
def git():
    """git in a given tree, with an identity for its commits."""
    return run_git


@pytest.fixture
def git_tree(tmp_path, monkeypatch):
    """A tree of one commit holding the given files, which git cannot leave for a repository above it."""
    def make(files):
        folder = tmp_path / "tree"
        monkeypatch.setenv("GIT_CEILING_DIRECTORIES", str(tmp_path))
        for path, text in files.items():
            (folder / path).parent.mkdir(parents=True, exist_ok=True)
            (folder / path).write_text(text)
        run_git(folder, "init", "-q")
        run_git(folder, "add", ".")
        run_git(folder, "commit", "-q", "-m", "Start the tree")
        return folder

    return make
