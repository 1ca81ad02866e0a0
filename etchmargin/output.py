# ----------------------------------------------------------------------------
# output.py: all-or-nothing writes under build/
# ----------------------------------------------------------------------------

import os
import tempfile
from pathlib import Path


def write_text(path, text):
    """Write text so that a reader sees the old file or the whole new one."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise


def replace_from(temporary, path):
    """Move a finished file into place."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    os.replace(temporary, path)


def temporary_beside(path, suffix=""):
    """A fresh name in the target folder for a tool to write into."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.stem}.", suffix=suffix or path.suffix)
    os.close(handle)
    return Path(temporary)
