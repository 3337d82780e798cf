from .beside import Beside
from .mim import MimArray
from .mos import DiffPair, Mirror, Row
from .resistor import ResistorString
from .ring import GuardRing, Guarded

__all__ = ["Beside", "Mirror", "DiffPair", "Row", "ResistorString", "MimArray", "GuardRing", "Guarded"]
