"""Top layer"""

import layers.middle
from layers.base import FLOOR


def ceiling():
    from . import middle

    return middle.LOW * 10 + FLOOR + layers.middle.LOW
