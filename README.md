# mazlay

mazlay is a Python library of typed SKY130 analog layout primitives and of the blocks built from them. A primitive is a frozen dataclass whose fields are checked when it is made, and one call writes its SPICE subcircuit, its GDS and its LEF abstract. The library draws every device itself with `klayout.db`. The first blocks are the regulated-cascode transimpedance amplifier of the reference thesis and a fully differential OTA.

The primitives built so far are the current mirror (`Mirror`), the device row (`Row`) and the common-centroid differential pair (`DiffPair`), all for nfet_01v8 and pfet_01v8, the res_xhigh_po string (`ResistorString`), the cap_mim_m3_1 array of one terminal or a common-centroid pair (`MimArray`) and the guard ring (`GuardRing`, substrate and n-well kinds). The regulated-cascode TIA (`RgcTia`) is sized from mazlay's own gm/ID tables, drawn from the primitives in one cell inside a substrate ring, and signed off on its R+C extracted netlist at every corner of its specification. Its datasheet is `doc/rgc_tia.rst`. The fully differential OTA (`FdOta`) is sized from the same tables and written as a schematic of the primitives, and its benches run on that schematic at every corner until its layout exists. Its datasheet is `doc/ota.rst`. The project's own layout checker proves what extraction cannot see: closed rings, dummies at every row end and around every MIM array, coincident centroids and top plates that are reached. The reference manual is in `doc/`.

## Getting started

mazlay needs Python 3.11 or newer, and the tools and kit listed under Tools.

```
make
make test
```

The first command creates `.venv`, installs mazlay into it with klayout, numpy and pytest from PyPI, builds every view and runs `signoff run` on every configuration. The second sweeps the gm/ID tables if they are missing and runs the unit tests and the layout checks. Every target uses `.venv`, and make rebuilds it when `pyproject.toml` changes.

To install by hand instead, for use from another project:

```
python3 -m venv .venv
.venv/bin/pip install -e ".[test]"
```

## Use

```python
from mazlay.primitives import DiffPair, Guarded, MimArray, Mirror, ResistorString

source = Mirror("nfet_01v8", w=8.0, l=4.0, units=(1, 1), fingers=4)
source.write("build")            # build/gds, build/spice and build/lef
Guarded(source).write("build")   # the same mirror inside its substrate ring

DiffPair("nfet_01v8", w=2.0, l=0.5, units=4).write("build")
load = ResistorString(1.41, 0.68, segments=10)
load.resistance()                # 10530.4 ohm predicted at the typical corner

miller = MimArray(11.0, 11.0, rows=2, columns=4, units=(4, 4))
miller.capacitance()             # 0.995 pF a terminal by the card at the typical corner

from mazlay.blocks import RgcTia

RgcTia.from_record().write("build")   # the TIA from views/rgc_tia.sizing.toml

from mazlay.blocks import FdOta

FdOta.from_record().write("build")    # the OTA's schematic from views/fd_ota.sizing.toml
```

The chapter Sizing of the reference manual describes how the TIA is sized, and the OTA's datasheet how the OTA is:

```
make gmid
.venv/bin/python -m mazlay size --compare
.venv/bin/python -m mazlay size ota
```

| Command | Effect |
|---|---|
| `make` | creates `.venv` when needed, builds every view and runs `signoff run` on every configuration in `signoff/` |
| `make test` | sweeps the gm/ID tables if they are missing, and runs the unit tests and the layout checks |
| `make signoff` | runs `signoff run` on every configuration, and `make signoff-NAME` on `signoff/NAME.toml` alone |
| `make check-layout` | builds the views and checks rings, dummies, centroids and MIM top plates on every built cell |
| `make views` | writes the views of every cell and block that the configurations list to `build/` |
| `make gmid` | sweeps the gm/ID tables of both devices at the locked corners' processes and temperatures into `build/gmid` |
| `make size` | sizes the TIA and the OTA from the tables, prints their predicted rows at every locked corner, writes each block's record `views/NAME.sizing.toml` and a copy of its report `views/NAME.sizing.txt`, and compares both of the TIA's models with ngspice |
| `make mc` | runs the mismatch rows of the TIA and of the OTA on the schematic with 200 samples each, outside CI, into `build/mc/NAME`, and prints the spread of each figure, for the OTA read from its runs with the void samples named; `N=50` sets the samples and `JOBS=4` the cores |
| `make mc-corners` | runs the same mismatch rows with `N` samples at every locked corner, outside CI, into `build/mc-corners/NAME`; the TIA's on the schematic and on the R+C netlist, failing on a sample that gave no figure, and the OTA's on the schematic, naming the void samples |
| `make crossings` | runs the TIA's ac, noise and supply benches and the OTA's diff, cm and power_up benches at each process and passive corner at both ends of the supply and temperature ranges, outside CI, into `build/crossings/NAME` |
| `make drift` | runs the TIA's ac, supply, transient and noise benches and the OTA's diff bench at every locked corner on study netlists whose strings drift with temperature as the kit's card says, into `build/drift` |
| `make capacitance` | runs the TIA's ac, noise and supply benches at every corner on a netlist extracted with capacitance only, outside CI, into `build/capacitance/tia` |
| `make figures` | draws the datasheet's layout image `doc/figures/rgc_tia.png` from the built GDS |
| `make bench` | prints the build time of each cell and of the whole grid, and the time of 10,000 table lookups against one ngspice operating point |
| `make clean` | removes `build/` |

## Sign-off

The project needs the sign-off command `signoff`, which runs DRC with the kit's KLayout deck and Magic's full rules, LVS with Magic and netgen, extraction, and the benches on the extracted netlists over the specification's corners. A configuration is signed off only when the last line of `signoff run signoff/NAME.toml` reads SIGNOFF PASS. Items that are not met or not built yet are listed in `signoff/pending`.

## Tools

| Tool | Used for | Source |
|---|---|---|
| signoff | sign-off of every configuration | the machine's installation on PATH |
| ngspice | benches, the gm/ID sweep and the sizing comparison, all in the kit's compatibility mode | the machine's EDA installation on PATH |
| Magic | DRC, extraction | the machine's EDA installation on PATH |
| netgen | LVS | the machine's EDA installation on PATH |
| KLayout | DRC deck, GDS reading and writing | the machine's EDA installation on PATH, and the klayout package from PyPI |
| sky130A | device models, rule decks, Magic technology | the kit under `$PDK_ROOT` |

`.ci/run` installs any missing Debian package, runs `make test` as above, and then `make signoff` with one job for each configuration.
