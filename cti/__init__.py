"""Sizing and layout generator for the current-to-time interval converter."""

__version__ = "0.1.0"
