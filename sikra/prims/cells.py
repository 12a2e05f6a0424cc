"""The channel's switches, level shifters, VLOW-good detector and interlock, as cell descriptions."""

from ..cell import Cell, Fet


def cell_set():
    """Every cell of the channel that is not a DAC tile, in build order."""
    return []
