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

.PHONY: all deps rtl tank tune pn count crossings core-pex sta test signoff clean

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
crossings: deps
	$(PYTHON) -m crav.crossings -j 2

core-pex sta:
	@echo "make $@: not built yet (listed in signoff/pending)" >&2; exit 1

test: deps rtl
	$(PYTHON) -m pytest -q tests
	signoff run signoff/crav.toml

signoff: deps rtl
	signoff run signoff/crav.toml

clean:
	rm -rf build
