"""Sizing flow for fully differential OTAs on the SKY130 thick-oxide devices."""

__version__ = "0.1.0"


class FlowError(Exception):
    """An input or a tool run that the flow cannot go on from."""
