# CRAV make targets

# Python packages go into a venv made from the system's own python3, so a
# pyenv or another venv first on PATH is never used. Its bin comes first on
# PATH because signoff starts the command benches as plain python3.
VENV ?= build/venv
SYSTEM_PYTHON ?= $(shell PATH=/usr/bin:/bin; command -v python3)
PYTHON = $(VENV)/bin/python3
export PATH := $(abspath $(VENV))/bin:$(PATH)

CORNER ?= tt
VDD ?=
T ?=
VTUNE ?=
K12 ?= 0.50
K13 ?= 0.02
K23 ?= 0.22
RUN = $(PYTHON) -m crav.run
# the drawn blocks that signoff/crav.toml simulates
LAYOUTS = build/layout/crav_core.gds build/layout/crav_buffer.gds

.PHONY: all deps rtl tank tune pn pn-band count crossings model-records core-pex sta third-harmonic datasheet test signoff clean

all: rtl

deps: $(VENV)/installed

$(VENV)/installed: requirements.txt
	@test -n "$(SYSTEM_PYTHON)" || { echo "make: no python3 in /usr/bin or /bin" >&2; exit 1; }
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

rtl: build/rtl/crav_counter.vvp

build/rtl/crav_counter.vvp: rtl/crav_counter.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

tank: deps
	$(PYTHON) -m crav.tank --k12 $(K12) --k13 $(K13) --k23 $(K23)

tune: deps $(LAYOUTS)
	@echo "make tune: the tune bench at $(CORNER), 6 VTUNE points, about 4 minutes on one core"
	$(RUN) tune --corner $(CORNER) --vdd "$(VDD)" --temp "$(T)" --vtune "$(VTUNE)"
	$(PYTHON) -m crav.plot tune build/make/tune/spec build/make/tune/tune.png

pn: deps $(LAYOUTS)
	@echo "make pn: the phase-noise estimate at $(CORNER), 7 to 11 minutes on one core"
	$(RUN) pn --corner $(CORNER) --vdd "$(VDD)" --temp "$(T)" --vtune "$(VTUNE)"

count: deps rtl $(LAYOUTS)
	@echo "make count: the whole circuit in test mode at $(CORNER) until DONE at about 68 ns, 13 to 20 minutes on one core"
	$(RUN) top --corner $(CORNER) --vdd "$(VDD)" --temp "$(T)" --vtune "$(or $(VTUNE),0.6)"

# Outside CI: the shortest benches at the corner crossings, into doc/crossings.rst
crossings: deps rtl $(LAYOUTS)
	@echo "make crossings: the shortest benches at seven corner crossings, about 50 minutes on 2 cores"
	$(PYTHON) -m crav.crossings -j 2

# Outside CI: phase noise across the band at CORNER, for the datasheet. The
# points from 0.5 to 0.8 V fall inside 22.5 to 23.5 GHz at tt or ss_cold.
BAND_VTUNE = 0.1,0.35,0.5,0.55,0.6,0.65,0.7,0.75,0.8,0.85,1.1

pn-band: deps $(LAYOUTS)
	@echo "make pn-band: the pn bench at $(CORNER) at VTUNE $(BAND_VTUNE), about 50 minutes on 2 cores"
	rm -rf build/make/pn_band_$(CORNER)
	$(RUN) pn --corner $(CORNER) --vtune "$(BAND_VTUNE)" --out build/make/pn_band_$(CORNER)

# Outside CI: the tank as built against its third mode moved away, on the schematic
third-harmonic: deps $(LAYOUTS)
	@echo "make third-harmonic: pn and vco benches at $(CORNER) on two tanks, about 20 minutes on 2 cores"
	$(PYTHON) -m crav.harmonic $(CORNER)

# The datasheet's plots, from the last sign-off run and make pn-band at CORNER=tt and CORNER=ss
RUN_FOLDER = build/signoff/crav/spec
RUN_NAME ?= the last sign-off run

# On a fresh clone the datasheet first makes its inputs: the sign-off run and
# the two pn-band runs (together about an hour and a half on 8 cores).
DATASHEET_INPUTS = $(RUN_FOLDER)/values.csv build/make/pn_band_tt/spec/values.csv \
	build/make/pn_band_ss/spec/values.csv

$(RUN_FOLDER)/values.csv:
	$(MAKE) signoff

build/make/pn_band_%/spec/values.csv:
	$(MAKE) pn-band CORNER=$*

datasheet: deps $(LAYOUTS) $(DATASHEET_INPUTS)
	$(PYTHON) -m crav.datasheet "$(RUN_NAME)" doc/rows.rst $(RUN_FOLDER)/values.csv build/signoff/crav_core/spec/values.csv build/signoff/crav_buffer/spec/values.csv
	$(PYTHON) -m crav.datasheet --readme "$(RUN_NAME)" README.md $(RUN_FOLDER)/values.csv build/signoff/crav_core/spec/values.csv build/signoff/crav_buffer/spec/values.csv
	$(PYTHON) -m crav.plot tune $(RUN_FOLDER) doc/tune.png
	$(PYTHON) -m crav.plot pn $(RUN_FOLDER) doc/pn_parts.png
	$(PYTHON) -m crav.plot startup $(RUN_FOLDER) doc/startup.png
	$(PYTHON) -m crav.plot band doc/pn_band.png build/make/pn_band_tt/spec/pn build/make/pn_band_ss/spec/pn
	$(PYTHON) -m crav.plot codes doc/records/code_tt.csv doc/codes.png
	$(PYTHON) layout/plot_core.py
	$(PYTHON) layout/plot_core.py crav_buffer

# Outside CI: the model bench, then the model's tuning curve and codes, into doc/records
model-records: deps rtl $(LAYOUTS)
	@echo "make $@: the model bench at $(CORNER) (11 block runs of the extracted core, about 6 CPU-minutes)," \
	  "then the model alone at 101 VTUNE points (about 1 minute) and through the counter" \
	  "at 5 VTUNE points for each WSEL 0 to 15 (about 25 CPU-minutes)"
	rm -rf build/records/$(CORNER)
	$(RUN) model --corner $(CORNER) --out build/records/$(CORNER)
	$(PYTHON) -m crav.records build/records/$(CORNER)

# SCHEMATICS names the folder of crav_core.sp that the extraction is matched to
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
SCHEMATICS ?= spice
# a python3 with the klayout module; the venv has none
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(SYSTEM_PYTHON))

core-pex: build/layout/crav_core.gds
	signoff extract signoff/crav_core.toml crav_core -D schematics=$(SCHEMATICS)

# Magic falls back to its prompt when the script stops, so stdin is closed
# and the missing GDS is what reports the failure. Magic writes rppd without
# EXTBlock, which add_extblock.py puts back.
build/layout/%.gds: layout/%.tcl layout/crav_draw.tcl
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null
	test -s $@
	$(KLAYOUT_PYTHON) layout/add_extblock.py $@

# Synthesis to routing of crav_counter through the stock OpenROAD flow, then
# slack at the slow and fast corners and power at typical, into build/flow
sta: deps
	@echo "make sta: OpenROAD flow on crav_counter (ihp-sg13g2, 2 cores), then timing and power; takes 2 to 5 minutes"
	$(PYTHON) -m crav.flow

# Every configuration runs even when one fails, so one CI run shows them all.
SIGNOFF_ALL = status=0; \
	signoff run signoff/crav_core.toml || status=1; \
	signoff run signoff/crav_buffer.toml || status=1; \
	signoff run signoff/crav.toml || status=1; \
	exit $$status

test: deps rtl $(LAYOUTS)
	@echo "make test: the unit tests, then signoff run on the three configurations, about an hour on 8 cores"
	$(PYTHON) -m pytest -q tests
	@$(SIGNOFF_ALL)

signoff: deps rtl $(LAYOUTS)
	@echo "make signoff: signoff run on the three configurations, about an hour on 8 cores"
	@$(SIGNOFF_ALL)

clean:
	rm -rf build
