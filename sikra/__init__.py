"""Compact SKY130 5 V analog layout primitives."""

__version__ = "0.1.0"


class SikraError(Exception):
    """A build input or tool run that cannot go on; the message says why."""


def block(name, **settings):
    """A block of the library by name, such as block('stimchan', bits=4); .build() writes its views."""
    if name != "stimchan":
        raise SikraError(f"unknown block '{name}': this library builds stimchan")
    from .blocks.stimchan import StimChan
    return StimChan.from_args(**settings)
