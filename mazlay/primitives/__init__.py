from .mos import Mirror
from .ring import GuardRing, Guarded

__all__ = ["Mirror", "GuardRing", "Guarded"]
