from .composite import Composite
from .geometry import Unit, capacitor_unit, resistor_unit, unit
from .kit import KitError
from .primitives import CapBank, DeviceRow, GuardRing, Mirror, SwitchedArray, UnitArray, binary_order, expand

__all__ = ["CapBank", "Composite", "DeviceRow", "GuardRing", "KitError", "Mirror", "SwitchedArray", "Unit", "UnitArray",
           "binary_order", "capacitor_unit", "expand", "resistor_unit", "unit"]
