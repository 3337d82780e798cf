VENV := .venv
PYTHON := $(VENV)/bin/python
INSTALLED := $(VENV)/installed
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RUNS := $(patsubst signoff/%.toml,signoff-%,$(CONFIGS))

# the editable install points at the checkout it was made in, and signoff
# plants its faults in a copy, so the copy's own sources must come first
export PYTHONPATH := $(CURDIR)
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all views test check-layout signoff $(RUNS) gmid size bench figures clean

all: views signoff

$(INSTALLED): pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -e ".[test]"
	touch $@

views: $(INSTALLED)
	$(PYTHON) -m mazlay build

test: views build/gmid/stamp
	@status=0; $(PYTHON) -m pytest -q tests || status=1; $(MAKE) --no-print-directory check-layout || status=1; exit $$status

check-layout: views
	$(PYTHON) -m mazlay check

signoff: $(RUNS)

$(RUNS): signoff-%: views
	signoff run signoff/$*.toml

gmid: build/gmid/stamp

# the datasheet's layout image, committed
figures: views
	$(PYTHON) doc/layout_png.py build/gds/rgc_tia.gds rgc_tia doc/figures/rgc_tia.png

KIT_MODELS := $(wildcard $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $(PDK_ROOT)/sky130A/libs.tech/combined/continuous/*.spice)

# JOBS=2 on the command line caps the ngspice runs at a time
build/gmid/stamp: mazlay/sizing/gmid.py mazlay/ngspice.py mazlay/sky130/devices.py $(KIT_MODELS) | $(INSTALLED)
	$(PYTHON) -m mazlay gmid --output build/gmid $(if $(JOBS),--jobs $(JOBS))
	touch $@

size: build/gmid/stamp
	$(PYTHON) -m mazlay size --write --compare
	$(PYTHON) -m mazlay size ota --write

bench: $(INSTALLED) build/gmid/stamp
	$(PYTHON) -m mazlay build --times --output build/bench
	$(PYTHON) -m mazlay gmid --bench --output build/gmid

# N=20 on the command line sets the samples of each mismatch row, and JOBS=4 the cores
N := 200
MC_BENCHES_tia := ac noise supply
MC_BENCHES_ota := diff
MC_RUNS := mc-tia mc-ota

.PHONY: mc $(MC_RUNS)

mc: $(MC_RUNS)

mc-tia: views
	signoff sim signoff/tia.toml $(MC_BENCHES_tia) --schematic --samples $(N) --out build/mc/tia $(if $(JOBS),-j $(JOBS))
	$(PYTHON) -m mazlay.spread build/mc/tia/spec/values.csv

# about one OTA sample in a hundred ends on a false operating point or an
# ngspice error in a sense string, and signoff then leaves the sampled rows
# out of values.csv, so the spread is read from the runs and names the void
OTA_FIGURES := --figures vos,out_distance,rail_excess,op_shift --complete pm

mc-ota: views
	-signoff sim signoff/ota.toml $(MC_BENCHES_ota) --schematic --samples $(N) --out build/mc/ota $(if $(JOBS),-j $(JOBS))
	$(PYTHON) -m mazlay.spread build/mc/ota/spec/diff $(OTA_FIGURES)

# the same benches with N samples at every locked corner, on the schematic
# and on the R+C netlist; the spread fails on a sample that gave no value
MC_CORNERS_tia := tt,ss_cold,ss_hot,ff_hot_low,ff_cold_high,ff_hot_high
MC_ROWS_tia := zt_10k_mismatch,bw_3db_mismatch,noise_5m_mismatch,idd_mismatch,ac_operating_point_mismatch,ac_analysis_point_mismatch,noise_operating_point_mismatch,noise_analysis_point_mismatch,supply_operating_point_mismatch
MC_CORNER_RUNS := mc-corners-tia mc-corners-ota

.PHONY: mc-corners $(MC_CORNER_RUNS)

mc-corners: $(MC_CORNER_RUNS)

mc-corners-tia: views
	signoff sim signoff/tia.toml $(MC_BENCHES_tia) --schematic --samples $(N) --corner $(MC_CORNERS_tia) --out build/mc-corners/tia/schematic $(if $(JOBS),-j $(JOBS))
	signoff sim signoff/tia.toml $(MC_BENCHES_tia) --samples $(N) --corner $(MC_CORNERS_tia) --out build/mc-corners/tia/rc $(if $(JOBS),-j $(JOBS))
	$(PYTHON) -m mazlay.spread build/mc-corners/tia/schematic/spec/values.csv --rows $(MC_ROWS_tia) --samples $(N)
	$(PYTHON) -m mazlay.spread build/mc-corners/tia/rc/spec/values.csv --rows $(MC_ROWS_tia) --samples $(N)

# the OTA has no layout yet, so its samples run on the schematic alone
MC_CORNERS_ota := tt,ss_cold,ss_hot,ff_hot_low,ff_cold_high,sf,fs

mc-corners-ota: views
	-signoff sim signoff/ota.toml $(MC_BENCHES_ota) --schematic --samples $(N) --corner $(MC_CORNERS_ota) --out build/mc-corners/ota/schematic $(if $(JOBS),-j $(JOBS))
	$(PYTHON) -m mazlay.spread build/mc-corners/ota/schematic/spec/diff $(OTA_FIGURES)

# each process and passive corner of the specification at both ends of its
# supply and temperature ranges; the TIA's ff_cold_high shares ff_hot_high's
# process and passives, so it adds nothing there
CROSSING_ENDS := --at vdd=1.62,1.98 --at temp=-40,125
CROSSING_BENCHES_tia := ac noise supply
CROSSING_CORNERS_tia := tt,ss_cold,ss_hot,ff_hot_low,ff_hot_high
CROSSING_BENCHES_ota := diff cm power_up
CROSSING_CORNERS_ota := tt,ss_cold,ss_hot,ff_hot_low,ff_cold_high,sf,fs
CROSSING_RUNS := crossings-tia crossings-ota

.PHONY: crossings $(CROSSING_RUNS)

crossings: $(CROSSING_RUNS)

$(CROSSING_RUNS): crossings-%: views
	signoff sim signoff/$*.toml $(CROSSING_BENCHES_$*) --schematic --samples 0 --corner $(CROSSING_CORNERS_$*) $(CROSSING_ENDS) --out build/crossings/$* $(if $(JOBS),-j $(JOBS))

# the drift netlists' plain resistors carry their own thermal noise, so the
# noise bench's pairs are set to restore next to nothing
DRIFT_PAIRS := --at r1_fraction=1e-9 --at r2_fraction=1e-9
DRIFT_RUNS := drift-tia drift-ota

.PHONY: drift $(DRIFT_RUNS)

drift: $(DRIFT_RUNS)

build/drift/rgc_tia.drift.spice: views
	$(PYTHON) -m mazlay drift --output build/drift

drift-tia: build/drift/rgc_tia.drift.spice
	signoff sim signoff/tia.toml ac supply tran --schematic --samples 0 --corner $(MC_CORNERS_tia) -D netlist=build/drift/rgc_tia.drift.spice --out build/drift/tia $(if $(JOBS),-j $(JOBS))
	signoff sim signoff/tia.toml noise --schematic --samples 0 --corner $(MC_CORNERS_tia) -D netlist=build/drift/rgc_tia.drift.spice $(DRIFT_PAIRS) --out build/drift/tia_noise $(if $(JOBS),-j $(JOBS))

# the OTA's drift copy is a cell of its configuration, built with the views
drift-ota: views
	signoff sim signoff/ota.toml diff_drift --schematic --samples 0 --corner $(MC_CORNERS_ota) --out build/drift/ota $(if $(JOBS),-j $(JOBS))

# Magic's resistance extraction counts the strings' head contacts again, on
# top of the card's own head resistance, so a run on capacitance alone
# splits the cost of the wires from that excess
CAPACITANCE_BENCHES_tia := ac noise supply
CAPACITANCE_RUNS := capacitance-tia

.PHONY: capacitance $(CAPACITANCE_RUNS)

capacitance: $(CAPACITANCE_RUNS)

$(CAPACITANCE_RUNS): capacitance-%: views
	signoff sim signoff/$*.toml $(CAPACITANCE_BENCHES_$*) --samples 0 -D parasitics=c --out build/capacitance/$* $(if $(JOBS),-j $(JOBS))

clean:
	rm -rf build
