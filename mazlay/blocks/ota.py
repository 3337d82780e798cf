from dataclasses import dataclass
from pathlib import Path

from ..sizing.ota.record import PARTS, RECORD, OtaSizing
from .base import Block, unique


@dataclass(frozen=True)
class FdOta(Block):
    """The fully differential two-stage OTA built from its sizing record.

    The nfet pair drives the first-stage outputs X1 and X2 against pfet loads
    whose gates are CMI. Each output is a pfet common-source stage over an
    nfet sink, compensated by a Miller capacitor in series with a nulling
    string. The error amplifier compares the tap between the two sense
    strings, each bypassed by a capacitor, with VCM and drives CMO from a
    diode. The start-up pair beside
    the input pair has its gates on the bias line.
    """

    sizing: OtaSizing

    name = "fd_ota"
    ports = ["VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "VCM", "IBIAS", "CMO", "CMI"]

    @classmethod
    def from_record(cls, path=RECORD) -> "FdOta":
        return cls(OtaSizing.load(path))

    @property
    def parts(self) -> list:
        return unique(getattr(self.sizing, field) for field in PARTS)

    def elements(self) -> list[str]:
        sizing = self.sizing
        return [
            f"XBIAS IBIAS TAIL ETAIL VSS VSS {sizing.bias.name}",
            f"XPAIR X1 X2 INP INN TAIL VSS {sizing.pair.name}",
            f"XSTART X1 X2 IBIAS IBIAS TAIL VSS {sizing.start.name}",
            f"XLOAD X1 X2 CMI CMI VDD VDD {sizing.loads.name}",
            f"XDRIVE OUTP OUTN X1 X2 VDD VDD {sizing.drive.name}",
            f"XSINK OUTP OUTN IBIAS IBIAS VSS VSS {sizing.sink.name}",
            f"XNULLP X1 ZP VSS {sizing.nulling.name}",
            f"XNULLN X2 ZN VSS {sizing.nulling.name}",
            f"XMILLER ZP OUTP ZN OUTN VSS {sizing.miller.name}",
            f"XSENSEP OUTP SENSE VSS {sizing.sense.name}",
            f"XSENSEN OUTN SENSE VSS {sizing.sense.name}",
            f"XBYPASS SENSE OUTP SENSE OUTN VSS {sizing.bypass.name}",
            f"XERROR CMO CMR SENSE VCM ETAIL VSS {sizing.error.name}",
            f"XERRORLOAD CMO CMR CMO CMR VDD VDD {sizing.error_load.name}",
        ]

    def write(self, folder) -> dict[str, Path]:
        """The schematic under folder/spice, and beside it the drift study's copy; the OTA has no layout yet, so there is no GDS or LEF."""
        path = Path(folder) / "spice" / f"{self.name}.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(self.schematic())
        drift = path.with_name(f"{self.name}_drift.spice")
        drift.write_text(self.drifted(f"{self.name}_drift"))
        return {"spice": path, "drift": drift}
