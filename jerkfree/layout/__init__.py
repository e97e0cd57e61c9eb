# -----------------------------------------------------------------------------
# layout/__init__.py    Row-cell layout generator on klayout.db
# -----------------------------------------------------------------------------

from .generator import LayoutError, RowCell, Slot, Gate, Break, PIN_PROPERTY
from .router import RouteError
from .stages import Gated, Pass, Stage
from .network_cell import Effort, device_cell, network_cell

__all__ = ["LayoutError", "RouteError", "RowCell", "Slot", "Gate", "Break", "PIN_PROPERTY", "Stage", "Gated", "Pass", "Effort", "device_cell", "network_cell"]
