from .beside import Beside
from .mos import DiffPair, Mirror
from .resistor import ResistorString
from .ring import GuardRing, Guarded

__all__ = ["Beside", "Mirror", "DiffPair", "ResistorString", "GuardRing", "Guarded"]
