# =============================================================================
# test_revision.py           Commit of the tree for generated documents
# =============================================================================

import pytest

from jorel import revision


@pytest.fixture
def tree(git_tree):
    return git_tree({"doc/kit_comparison.rst": "first\n", "jorel/cells.py": "first\n"})


def test_clean_tree_is_named_by_its_commit(tree, git):
    assert revision.commit(tree) == git(tree, "rev-parse", "--short", "HEAD")


def test_changed_document_is_no_local_change(tree):
    (tree / "doc" / "kit_comparison.rst").write_text("second\n")
    (tree / "reports").mkdir()
    (tree / "reports" / "xdom_timing.md").write_text("new\n")
    assert "local changes" not in revision.commit(tree)


@pytest.mark.parametrize("change", ["edited", "added", "renamed"])
def test_change_outside_the_documents_is_named(tree, git, change):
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
