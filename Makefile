# CRAV make targets
PYTHON ?= python3
CORNER ?= tt
VDD ?=
T ?=
VTUNE ?=
K12 ?= 0.40
K13 ?= 0.30
K23 ?= 0.25
RUN = $(PYTHON) -m crav.run

.PHONY: all deps rtl tank tune pn count crossings model-records core-pex sta test signoff clean

all: rtl

deps: build/deps.stamp

build/deps.stamp: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

rtl: build/rtl/crav_counter.vvp

build/rtl/crav_counter.vvp: rtl/crav_counter.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

tank: deps
	$(PYTHON) -m crav.tank --k12 $(K12) --k13 $(K13) --k23 $(K23)

tune: deps
	$(RUN) tune --corner $(CORNER) --vdd "$(VDD)" --temp "$(T)"
	$(PYTHON) -m crav.plot tune build/make/tune

pn: deps
	$(RUN) pn --corner $(CORNER) --vdd "$(VDD)" --temp "$(T)" --vtune "$(VTUNE)"

count: deps rtl
	$(RUN) top --corner $(CORNER) --vdd "$(VDD)" --temp "$(T)" --vtune "$(or $(VTUNE),0.6)"

# Outside CI: the shortest benches at the corner crossings, into doc/crossings.rst
crossings: deps rtl build/layout/crav_core.gds
	$(PYTHON) -m crav.crossings -j 2

# Outside CI: the model bench, then the model's tuning curve and codes, into doc/records
model-records: deps rtl build/layout/crav_core.gds
	@echo "make $@: the model bench at $(CORNER) (11 block runs of the extracted core, about 6 CPU-minutes)," \
	  "then the model alone at 101 VTUNE points (about 1 minute) and through the counter" \
	  "at 5 VTUNE points for each WSEL 0 to 15 (about 25 CPU-minutes)"
	rm -rf build/records/$(CORNER)
	$(RUN) model --corner $(CORNER) --out build/records/$(CORNER)
	$(PYTHON) -m crav.records build/records/$(CORNER)

# SCHEMATICS names the folder of crav_core.sp that the extraction is matched to
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
SCHEMATICS ?= spice
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

core-pex: build/layout/crav_core.gds
	signoff extract signoff/crav_core.toml crav_core -D schematics=$(SCHEMATICS)

# Magic falls back to its prompt when the script stops, so stdin is closed
# and the missing GDS is what reports the failure. Magic writes rppd without
# EXTBlock, which add_extblock.py puts back.
build/layout/crav_core.gds: layout/crav_core.tcl
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null
	test -s $@
	$(KLAYOUT_PYTHON) layout/add_extblock.py $@

sta:
	@echo "make $@: not built yet (listed in signoff/pending)" >&2; exit 1

# Both configurations run even when the first fails, so one CI run shows both.
SIGNOFF_ALL = status=0; \
	signoff run signoff/crav_core.toml || status=1; \
	signoff run signoff/crav.toml || status=1; \
	exit $$status

test: deps rtl build/layout/crav_core.gds
	$(PYTHON) -m pytest -q tests
	@$(SIGNOFF_ALL)

signoff: deps rtl build/layout/crav_core.gds
	@$(SIGNOFF_ALL)

clean:
	rm -rf build
