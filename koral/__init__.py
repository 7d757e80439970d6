"""Koral: Kit Of Routed Analog Leaves, matched analog layout on IHP SG13G2 thick-oxide devices."""

__version__ = "0.1.0"
