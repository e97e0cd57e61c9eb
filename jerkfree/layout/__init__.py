# -----------------------------------------------------------------------------
# layout/__init__.py    Row-cell layout generator on klayout.db
# -----------------------------------------------------------------------------

from .generator import LayoutError, RowCell, Slot, Gate, Break, PIN_PROPERTY

__all__ = ["LayoutError", "RowCell", "Slot", "Gate", "Break", "PIN_PROPERTY"]
