# ----------------------------------------------------------------------------
# conftest.py: session hooks of the test suite
# ----------------------------------------------------------------------------

from etchmargin import ROOT
from support import TreeGuard


def pytest_configure(config):
    config.pluginmanager.register(TreeGuard(ROOT), "tree guard")
