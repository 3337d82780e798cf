from .ota import FdOta
from .tia import RgcTia

# blocks by cell name, each built from its committed record
BLOCKS = {RgcTia.name: RgcTia.from_record, FdOta.name: FdOta.from_record}

__all__ = ["BLOCKS", "FdOta", "RgcTia"]
