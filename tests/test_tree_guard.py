# ----------------------------------------------------------------------------
# test_tree_guard.py: the session check that tests leave the tree alone
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
import time

import pytest

from etchmargin import ROOT
from support import TreeError, status_paths, tree_changes, tree_state

CONFTEST = """\
from pathlib import Path

from support import TreeGuard


def pytest_configure(config):
    config.pluginmanager.register(TreeGuard(Path(__file__).parent), "tree guard")
"""

INNER_TESTS = """\
from pathlib import Path


def test_writes_into_build():
    (Path(__file__).parent / "build" / "out.cdl").write_text("* written by a test\\n")


def test_writes_into_tmp_path(tmp_path):
    (tmp_path / "out.cdl").write_text("* written by a test\\n")
"""


def git(root, *arguments):
    subprocess.run(["git", "-C", str(root), *arguments], check=True, capture_output=True, timeout=60)


def age(root):
    # Files are made an hour old, so that a rewrite within the same clock tick
    # of the file system still moves the mtime.
    past = time.time() - 3600
    for path in root.rglob("*"):
        os.utime(path, (past, past), follow_symlinks=False)


@pytest.fixture
def tree(tmp_path):
    root = tmp_path / "tree"
    (root / "cdl").mkdir(parents=True)
    (root / "cdl" / "etm_inv_1.cdl").write_text("* inverter\n")
    (root / ".gitignore").write_text("build/\n*.gds\n")
    (root / "build" / "cdl").mkdir(parents=True)
    (root / "build" / "cdl" / "etm_inv_1.cdl").write_text("* inverter\n")
    git(root, "init", "-q")
    git(root, "add", "cdl", ".gitignore")
    age(root)
    return root


# ---- snapshot --------------------------------------------------------------

def test_untouched_tree_is_clean(tree):
    assert tree_changes(tree_state(tree), tree_state(tree)) == []


def test_write_into_build_is_caught(tree):
    before = tree_state(tree)
    (tree / "build" / "cdl" / "etm_xor2_1.cdl").write_text("* xor\n")
    assert tree_changes(before, tree_state(tree)) == ["build/cdl/etm_xor2_1.cdl (new)"]


@pytest.mark.parametrize("name", ["build/cdl/etm_inv_1.cdl", "cdl/etm_inv_1.cdl"])
def test_same_text_written_again_is_caught(tree, name):
    before = tree_state(tree)
    (tree / name).write_text("* inverter\n")
    assert tree_changes(before, tree_state(tree)) == [f"{name} (changed)"]


@pytest.mark.parametrize("name, line", [
    ("cdl/etm_xor2_1.cdl",       "cdl/etm_xor2_1.cdl (new)"),
    ("cdl/etm_xor2_1.gds",       "cdl/etm_xor2_1.gds (new)"),
    ("tests/cases/new/case.txt", "tests/ (new)"),
])
def test_new_file_outside_build_is_caught(tree, name, line):
    before = tree_state(tree)
    (tree / name).parent.mkdir(parents=True, exist_ok=True)
    (tree / name).write_text("* new\n")
    assert tree_changes(before, tree_state(tree)) == [line]


@pytest.mark.parametrize("name", ["build/cdl/etm_inv_1.cdl", "cdl/etm_inv_1.cdl"])
def test_removed_file_is_caught(tree, name):
    before = tree_state(tree)
    (tree / name).unlink()
    assert tree_changes(before, tree_state(tree)) == [f"{name} (removed)"]


def test_write_into_tmp_path_is_not_caught(tree, tmp_path):
    before = tree_state(tree)
    (tmp_path / "elsewhere").mkdir()
    (tmp_path / "elsewhere" / "etm_inv_1.cdl").write_text("* inverter\n")
    assert tree_changes(before, tree_state(tree)) == []


def test_python_caches_are_not_caught(tree):
    before = tree_state(tree)
    for name in ("__pycache__/support.pyc", "cdl/__pycache__/bench.pyc", "build/__pycache__/bench.pyc",
                 ".pytest_cache/v/cache/lastfailed"):
        (tree / name).parent.mkdir(parents=True, exist_ok=True)
        (tree / name).write_text("cache\n")
    assert tree_changes(before, tree_state(tree)) == []


def test_build_missing_at_start(tree):
    (tree / "build" / "cdl" / "etm_inv_1.cdl").unlink()
    (tree / "build" / "cdl").rmdir()
    (tree / "build").rmdir()
    before = tree_state(tree)
    assert tree_changes(before, tree_state(tree)) == []

    (tree / "build" / "cdl").mkdir(parents=True)
    (tree / "build" / "cdl" / "etm_xor2_1.cdl").write_text("* xor\n")
    assert tree_changes(before, tree_state(tree)) == [
        "build/ (new)", "build/cdl/ (new)", "build/cdl/etm_xor2_1.cdl (new)"]


# ---- guard that cannot run -------------------------------------------------

def test_folder_outside_git_fails(tmp_path):
    (tmp_path / "plain").mkdir()
    with pytest.raises(TreeError, match="rev-parse"):
        tree_state(tmp_path / "plain")


def test_folder_below_top_of_work_tree_fails(tree):
    with pytest.raises(TreeError, match="is not the top of its git work tree"):
        tree_state(tree / "cdl")


def test_missing_git_fails(tree, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(TreeError, match="git rev-parse"):
        tree_state(tree)


def test_status_keeps_untracked_and_ignored_paths():
    text = "R  cdl/new.cdl\0cdl/old.cdl\0?? cdl/extra.cdl\0!! build/\0 M lib/etm.lib\0"
    assert status_paths(text) == ["cdl/extra.cdl", "build/"]
    assert status_paths("") == []


@pytest.mark.parametrize("text, words", [
    ("?? cdl/extra.cdl",    "unparsed git status entry '\\?\\? cdl/extra.cdl'"),
    ("?X cdl/extra.cdl\0",  "unparsed git status entry"),
    ("??cdl/extra.cdl\0",   "unparsed git status entry"),
    ("?? \0",               "unparsed git status entry"),
    ("\0",                  "unparsed git status entry ''"),
    ("R  cdl/new.cdl\0",    "has no old path"),
])
def test_garbled_status_fails(text, words):
    with pytest.raises(TreeError, match=words):
        status_paths(text)


# ---- pytest session ----------------------------------------------------------

def inner_session(root, tmp_path, *selection):
    (root / "pytest.ini").write_text("[pytest]\n")
    (root / "conftest.py").write_text(CONFTEST)
    (root / "test_inner.py").write_text(INNER_TESTS)
    command = [sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
               "--basetemp", str(tmp_path / "basetemp"), "test_inner.py", *selection]
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "tests"))
    return subprocess.run(command, cwd=root, env=environment, capture_output=True, text=True, timeout=120)


def test_session_fails_on_write_into_build(tree, tmp_path):
    result = inner_session(tree, tmp_path, "-k", "build")
    assert result.returncode == 1, result.stdout + result.stderr
    assert "tree changed by tests" in result.stdout
    assert "build/out.cdl (new)" in result.stdout


def test_session_passes_on_write_into_tmp_path(tree, tmp_path):
    result = inner_session(tree, tmp_path, "-k", "tmp_path")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "changed" not in result.stdout


def test_session_fails_when_guard_cannot_run(tmp_path):
    root = tmp_path / "plain"
    root.mkdir()
    result = inner_session(root, tmp_path, "-k", "tmp_path")
    assert result.returncode == 1, result.stdout + result.stderr
    assert "tree guard could not run" in result.stdout
