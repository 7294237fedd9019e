class ArumError(Exception):
    """An error that the command reports in one line and exits with its code."""

    def __init__(self, message, code=1):
        super().__init__(message)
        self.code = code


class UsageError(ArumError):
    def __init__(self, message):
        super().__init__(message, code=2)


class CheckError(ArumError):
    """A check that ran and failed, or a figure that a run could not measure, named with its cell and point."""


class ToolError(ArumError):
    """ngspice or Magic missing, past its hang guard, killed, or leaving no output."""

    def __init__(self, message):
        super().__init__(message, code=3)
