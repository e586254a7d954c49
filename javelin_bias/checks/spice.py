"""SPICE netlist text"""

import re

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?$", re.IGNORECASE)


def value(text):
    """A SPICE number with its scale suffix, or None when the text is not one."""
    found = NUMBER.match(text)
    if not found:
        return None
    return float(found[1]) * SCALES.get((found[2] or "").lower(), 1.0)


def statements(text):
    """Lines with continuations joined, as (line number, text), without comments and blank lines.

    A continuation with no line before it raises ValueError with its line number.
    """
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise ValueError(number)
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + stripped[1:].strip())
        else:
            joined.append((number, stripped))
    return joined
