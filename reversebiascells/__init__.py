from .geometry import Unit, unit
from .kit import KitError
from .primitives import GuardRing, Mirror, expand

__all__ = ["GuardRing", "KitError", "Mirror", "Unit", "expand", "unit"]
