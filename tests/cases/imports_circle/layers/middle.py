"""Middle layer"""

from layers import base

LOW = base.FLOOR + 1
