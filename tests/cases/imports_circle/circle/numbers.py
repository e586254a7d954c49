"""Numbers that read a limit"""

from circle import limits

LOW = limits.FLOOR + 1
