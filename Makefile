# Kolpa

CONFIG := signoff/kolpa.toml
TYPICAL := steady efficiency idle bounce plain ea_loop iref_loop clamp_reference_loop clamp_reference_startup startup sequencing sequencing_reference driver

.PHONY: all typical check test signoff mismatch bounce-noload plots layout merged clean

# Python environment from requirements.txt, first on the path of every recipe and post script
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

all: typical

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

comma := ,

# Print the table even when a row misses, then keep signoff's exit status.
define simulate
	signoff sim $(CONFIG) $(1) --out $(2); \
	status=$$?; cat $(2)/spec/table.md || exit 1; exit $$status
endef

# typical-corner benches, one table of figures
typical: $(VENV)/installed
	$(call simulate,$(TYPICAL) --corner tt --samples 0,build/typical)

check: test signoff

test: $(VENV)/installed
	python3 -m pytest -q measure

# Run both configurations at once, the power cell's beside the converter's longest runs, then fail if
# either failed. The power cell's report is printed after the converter's.
CORES := $(shell nproc)
signoff: layout merged $(VENV)/installed
	mkdir -p build
	signoff run signoff/power.toml -j 2 > build/power_signoff.log 2>&1 & power=$$!; \
	status=0; signoff run $(CONFIG) -j $(CORES) || status=1; \
	wait $$power || status=1; \
	cat build/power_signoff.log; \
	exit $$status

# steady bench in 30 mismatch samples at tt and 3.0 V
mismatch: $(VENV)/installed
	$(call simulate,steady --corner tt --samples 30 --at vdd=3.0,build/mismatch)

# bounce at no load, which no row reads, at the three corners
bounce-noload: $(VENV)/installed
	$(call simulate,bounce_noload --corner tt$(comma)ss_cold$(comma)ff_hot --samples 0 -j 3,build/bounce_noload)

# plots from the last sign-off in build/signoff, named after RUN (for example RUN="CI run of abc1234")
RUN ?= sign-off of $(shell git rev-parse --short HEAD)
plots: $(VENV)/installed
	python3 doc/plots.py build/signoff/kolpa/spec/bounce/tt build/signoff/kolpa/spec/steady/tt_vdd_3.3 "$(RUN)"
	python3 doc/edges.py "$(RUN)" build/signoff/kolpa/spec/bounce/tt build/signoff/kolpa/spec/bounce/ss_cold build/signoff/kolpa/spec/bounce/ff_hot

# power cell drawn with the kit's PCells
layout: build/power.gds

build/power.gds: layout/power.py cells/power.sp
	mkdir -p build
	KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout $${PYTHON_EXE:-python3} layout/power.py $@

# extracted power cell with its parallel fingers merged, the netlist that signoff/power.toml simulates
merged: build/power_merged.spice

build/power_merged.spice: build/power.gds flow/merge_fingers.py $(VENV)/installed
	signoff extract signoff/power.toml power -D merged= --out build/extract
	python3 flow/merge_fingers.py build/extracted/power.spice $@

# picture of the drawn cell for the documents
doc/power_layout.png: build/power.gds layout/picture.py
	$${PYTHON_EXE:-python3} layout/picture.py build/power.gds $@

clean:
	rm -rf build
