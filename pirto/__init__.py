"""Pirto sizing tool"""

__version__ = "0.0.1"
