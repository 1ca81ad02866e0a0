# ----------------------------------------------------------------------------
# __init__.py: etchmargin cell generator package
# ----------------------------------------------------------------------------

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
