# -----------------------------------------------------------------------------
# charz/__init__.py    Characterisation of cells in ngspice
# -----------------------------------------------------------------------------

from .corners import CharzError, Corner, read_corners
