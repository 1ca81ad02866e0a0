# ----------------------------------------------------------------------------
# errors.py: build errors that name their source
# ----------------------------------------------------------------------------


class BuildError(Exception):
    """A fault in an input, reported as 'file:line: message'."""

    def __init__(self, message, path=None, line=None):
        self.path = path
        self.line = line
        where = ""
        if path is not None:
            where = f"{path}:{line}: " if line is not None else f"{path}: "
        super().__init__(where + message)
