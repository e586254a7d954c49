"""Limits that reach back for a number"""

FLOOR = 0


def ceiling():
    from circle.numbers import LOW

    return LOW * 10
