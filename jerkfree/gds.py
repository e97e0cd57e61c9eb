# -----------------------------------------------------------------------------
# gds.py    Reading and writing GDS files
# -----------------------------------------------------------------------------

from pathlib import Path

import klayout.db as db


def read(path, error):
    """The layout of a GDS file; error is the exception class raised when it cannot be read."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: GDS file does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as reason:
        raise error(f"{path}: not a readable GDS file ({reason})") from None
    return layout


def write(layout, path):
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    layout.write(str(path), options)
