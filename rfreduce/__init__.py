"""ngspice result reduction for Varline"""


class ReduceError(Exception):
    """An input that cannot be reduced to a figure."""
