"""Sizing, drawing and sign-off preparation of capfe, the capacitance-difference front end."""

__version__ = "0.1.0"
