"""GDS input of the checks"""

import os

import klayout.db as db

from javelin_bias.layout import draw


def layers(*names):
    """Layer and datatype of drawn layers, by their names in the generators."""
    return {name: draw.LAYERS[name] for name in names}


def read(path, error):
    """The layout of a GDS; a file that is missing, empty or unreadable raises error naming it."""
    if not os.path.exists(path):
        raise error(f"{path}: is missing; run make views")
    if os.path.getsize(path) == 0:
        raise error(f"{path}: is empty")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as reason:
        raise error(f"{path}: cannot be read ({str(reason).splitlines()[0]})") from None
    return layout
