import argparse
import sys
from pathlib import Path

from benches import ROOT, bench_deck
from mazlay import ngspice

AC = ROOT / "benches" / "tia" / "ac.sp"
CASE = ROOT / "tests" / "cases" / "ac_ss_cold"
NETLIST = "rgc_tia.spice"
MODELS = "models.spice"

# signoff's draws of two mismatch samples at ss_cold: in sample 11 the ac
# analysis, solved again from the op's solution, found a false point, and in
# sample 102 KLU's source stepping found one in the op itself
PROCESS, PASSIVES, TEMPERATURE, VDD = "ss", "high", -40, 1.62
SAMPLES = (11, 102)
COMMAND = "python3 tests/sample_case.py"


def deck_name(sample: int) -> str:
    return f"sample_{sample}.sp"


def case_deck(sample: int, bench: Path = AC) -> str:
    """The bench under signoff's header for one of the case's samples, with the kit's models and the netlist read from files beside it.

    The models stay out of the committed deck, because their paths are
    those of the kit on the machine that runs it.
    """
    models = ngspice.model_lines(PROCESS, PASSIVES)
    deck = bench_deck(bench, f'.include "{NETLIST}"', process=PROCESS, passives=PASSIVES, temperature=TEMPERATURE, vdd=VDD, sample=sample)
    title, body = deck.replace(models, f'.include "{MODELS}"', 1).split("\n", 1)
    note = f"* written by {COMMAND} from {bench.relative_to(ROOT) if bench.is_relative_to(ROOT) else bench.name}, mismatch sample {sample} at ss_cold"
    return f"{title}\n{note}\n{body}\n"


def case_netlist() -> str:
    from mazlay.blocks import RgcTia
    from mazlay.sizing.rgc.record import RECORD

    schematic = RgcTia.from_record(ROOT / RECORD).schematic()
    return f"* written by {COMMAND} --netlist from the sizing record\n{schematic}"


def main(arguments: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog=COMMAND, description="Write the decks of the ac bench's mismatch samples 11 and 102 at ss_cold.")
    parser.add_argument("--netlist", action="store_true", help="write the TIA's schematic beside it too, from the sizing record")
    parser.add_argument("--output", type=Path, default=CASE, help=f"the case's folder, by default {CASE.relative_to(ROOT)}")
    options = parser.parse_args(arguments)

    options.output.mkdir(parents=True, exist_ok=True)
    for sample in SAMPLES:
        (options.output / deck_name(sample)).write_text(case_deck(sample))
    if options.netlist:
        (options.output / NETLIST).write_text(case_netlist())
    return 0


if __name__ == "__main__":
    sys.exit(main())
