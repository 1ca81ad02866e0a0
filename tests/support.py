# ----------------------------------------------------------------------------
# support.py: shared helpers of the tech and rule tests
# ----------------------------------------------------------------------------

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
