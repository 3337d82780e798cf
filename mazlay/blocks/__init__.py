from .tia import RgcTia

__all__ = ["RgcTia"]
