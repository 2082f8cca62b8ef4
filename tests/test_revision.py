# =============================================================================
# test_revision.py           Commit of the tree for generated documents
# =============================================================================

import subprocess

import pytest

from jorel import revision


def git(tree, *words):
    return subprocess.run(["git", "-c", "user.name=jorel", "-c", "user.email=jorel@localhost", *words], cwd=tree,
                          capture_output=True, text=True, check=True).stdout.strip()


@pytest.fixture
def tree(tmp_path, monkeypatch):
    folder = tmp_path / "tree"
    (folder / "doc").mkdir(parents=True)
    (folder / "jorel").mkdir()
    monkeypatch.setenv("GIT_CEILING_DIRECTORIES", str(tmp_path))
    git(folder, "init", "-q")
    for path in ("doc/kit_comparison.rst", "jorel/cells.py"):
        (folder / path).write_text("first\n")
    git(folder, "add", ".")
    git(folder, "commit", "-q", "-m", "Start the tree")
    return folder


def test_clean_tree_is_named_by_its_commit(tree):
    assert revision.commit(tree) == git(tree, "rev-parse", "--short", "HEAD")


def test_changed_document_is_no_local_change(tree):
    (tree / "doc" / "kit_comparison.rst").write_text("second\n")
    (tree / "reports").mkdir()
    (tree / "reports" / "xdom_timing.md").write_text("new\n")
    assert "local changes" not in revision.commit(tree)


@pytest.mark.parametrize("change", ["edited", "added", "renamed"])
def test_change_outside_the_documents_is_named(tree, change):
    if change == "edited":
        (tree / "jorel" / "cells.py").write_text("second\n")
    elif change == "added":
        (tree / "jorel" / "new.py").write_text("new\n")
    else:
        git(tree, "mv", "doc/kit_comparison.rst", "kit_comparison.rst")
    assert revision.commit(tree).endswith(" with local changes")


def test_status_paths_take_both_sides_of_a_rename():
    assert revision.changed_paths(" M jorel/a.py\nR  doc/b.rst -> c.rst\n?? \"d e.py\"\n") == \
        ["jorel/a.py", "doc/b.rst", "c.rst", "d e.py"]


def test_garbled_status_line_fails():
    with pytest.raises(revision.RevisionError, match="unreadable"):
        revision.changed_paths("Mjorel/a.py\n")


def test_tree_that_is_no_repository_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("GIT_CEILING_DIRECTORIES", str(tmp_path))
    with pytest.raises(revision.RevisionError, match="cannot name the commit"):
        revision.commit(tmp_path)
