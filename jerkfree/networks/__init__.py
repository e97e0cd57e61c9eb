# -----------------------------------------------------------------------------
# networks/__init__.py    Complex-gate network generator
# -----------------------------------------------------------------------------

from .expression import Expression, ExpressionError, parse
from .methods import METHODS, generate, sop_expression
from .network import Device, Network, NetworkError

__all__ = ["Device", "Expression", "ExpressionError", "METHODS", "Network", "NetworkError", "generate", "parse",
           "sop_expression"]
