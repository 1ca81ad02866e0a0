# ----------------------------------------------------------------------------
# support.py: shared test helpers and the tree guard
# ----------------------------------------------------------------------------

import os
import subprocess
from pathlib import Path

import pytest

from etchmargin import ROOT
from etchmargin.errors import BuildError

TECH_CASES = ROOT / "tests" / "cases" / "tech"


def files(*folders):
    return {path: path.stat().st_mtime_ns for folder in folders for path in Path(folder).rglob("*")}


def fails(call, *fragments):
    """Run a call that must raise BuildError and write nothing."""
    watched = (Path.cwd(), TECH_CASES)
    before = files(*watched)
    with pytest.raises(BuildError) as caught:
        call()
    assert files(*watched) == before
    for fragment in fragments:
        assert fragment in str(caught.value)
    return caught.value


# ---- tree guard ------------------------------------------------------------

WALKED      = ("build",)
CACHES      = ("__pycache__", ".pytest_cache")
STATUS_CODE = set(" MTADRCU?!")
GIT_SECONDS = 60


class TreeError(Exception):
    pass


def git(root, *arguments):
    command = ["git", "--no-optional-locks", "-C", str(root), *arguments]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=GIT_SECONDS)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise TreeError(f"git {arguments[0]} in {root}: {error}") from None
    if result.returncode != 0:
        raise TreeError(f"git {arguments[0]} in {root}: {result.stderr.strip() or f'exit {result.returncode}'}")
    return result.stdout


def status_paths(text):
    """Untracked and ignored paths of git status --porcelain -z output."""
    fields = text.split("\0")
    if fields[-1]:
        raise TreeError(f"unparsed git status entry '{fields[-1]}'")
    paths = []
    entries = iter(fields[:-1])
    for entry in entries:
        code, gap, path = entry[:2], entry[2:3], entry[3:]
        if len(code) != 2 or not set(code) <= STATUS_CODE or gap != " " or not path:
            raise TreeError(f"unparsed git status entry '{entry}'")

        # a rename or copy carries its old path as the next field
        if code[0] in "RC" and next(entries, None) is None:
            raise TreeError(f"git status entry '{entry}' has no old path")

        if code in ("??", "!!"):
            paths.append(path)
    return paths


def stamp(status):
    return (status.st_mode, status.st_size, status.st_mtime_ns, status.st_ino)


def path_stamp(path):
    try:
        return stamp(path.lstat())
    except FileNotFoundError:
        return None


def walk(folder, prefix, state):
    with os.scandir(folder) as entries:
        for entry in entries:
            name = f"{prefix}{entry.name}"
            if entry.is_dir(follow_symlinks=False):
                state[f"{name}/"] = "folder"
                walk(entry.path, f"{name}/", state)
            else:
                state[name] = stamp(entry.stat(follow_symlinks=False))


def cached(name):
    return any(f"/{cache}/" in f"/{name}/" for cache in CACHES)


def tree_state(root):
    """Stamp of every tracked file, every path git status lists and everything under build/."""
    root = Path(root)

    # porcelain paths are relative to the top of the work tree
    top = git(root, "rev-parse", "--show-toplevel").strip()
    if Path(top).resolve() != root.resolve():
        raise TreeError(f"{root} is not the top of its git work tree ({top})")

    state = {}
    for name in git(root, "ls-files", "-z").split("\0"):
        if name:
            state[name] = path_stamp(root / name)

    # Untracked folders are stamped by their own mtime, which moves only when
    # an entry is added or removed directly inside them.
    for name in status_paths(git(root, "status", "--porcelain", "--ignored", "-z")):
        if name.split("/")[0] not in WALKED:
            state[name] = path_stamp(root / name)

    for folder in WALKED:
        if not (root / folder).is_dir():
            state[f"{folder}/"] = path_stamp(root / folder)
            continue
        state[f"{folder}/"] = "folder"
        try:
            walk(root / folder, f"{folder}/", state)
        except OSError as error:
            raise TreeError(f"cannot list {root / folder}: {error}") from None

    return {name: value for name, value in state.items() if not cached(name)}


def tree_changes(before, after):
    lines = []
    for name in sorted(before.keys() | after.keys()):
        old, new = before.get(name), after.get(name)
        if old == new:
            continue
        if old is None:
            lines.append(f"{name} (new)")
        elif new is None:
            lines.append(f"{name} (removed)")
        else:
            lines.append(f"{name} (changed)")
    return lines


class TreeGuard:
    """Fails the pytest session when tests leave build/ or the tracked tree changed."""

    def __init__(self, root):
        self.root = Path(root)
        self.before = None
        self.error = None
        self.changes = []

    def pytest_sessionstart(self, session):
        try:
            self.before = tree_state(self.root)
        except TreeError as error:
            self.error = str(error)

    # A build or an editor working in the same tree during the run is caught
    # as well, because the guard cannot tell who wrote a file.
    def pytest_sessionfinish(self, session):
        if self.error is None:
            try:
                self.changes = tree_changes(self.before, tree_state(self.root))
            except TreeError as error:
                self.error = str(error)
        if (self.error or self.changes) and session.exitstatus == pytest.ExitCode.OK:
            session.exitstatus = pytest.ExitCode.TESTS_FAILED

    def pytest_terminal_summary(self, terminalreporter):
        if self.error:
            terminalreporter.write_sep("=", "tree guard could not run", red=True)
            terminalreporter.write_line(self.error)
        if self.changes:
            terminalreporter.write_sep("=", "tree changed by tests", red=True)
            for line in self.changes:
                terminalreporter.write_line(line)
            terminalreporter.write_line("The session fails, because tests must write only under a temporary folder.")
