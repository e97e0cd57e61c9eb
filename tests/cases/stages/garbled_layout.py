# -----------------------------------------------------------------------------
# garbled_layout.py    Layout source with a garbled pull-down
# -----------------------------------------------------------------------------

from jerkfree.layout import Gated

STAGES = [
    Gated("Y", "A*+B", "FAC", 0.74, 1.12, enable="EN", enable_bar="ENB"),
]
