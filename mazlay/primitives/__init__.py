from .beside import Beside
from .mos import DiffPair, Mirror, Row
from .resistor import ResistorString
from .ring import GuardRing, Guarded

__all__ = ["Beside", "Mirror", "DiffPair", "Row", "ResistorString", "GuardRing", "Guarded"]
