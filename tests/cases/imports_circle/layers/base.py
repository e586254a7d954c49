"""Lowest layer"""

FLOOR = 0
