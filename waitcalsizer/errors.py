class ToolError(Exception):
    """An error of waitcalsizer that the command line reports in one line with exit 2."""
