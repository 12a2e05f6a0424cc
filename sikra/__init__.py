"""Compact SKY130 5 V analog layout primitives."""

__version__ = "0.1.0"


class SikraError(Exception):
    """A build input or tool run that cannot go on; the message says why."""
