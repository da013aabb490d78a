# Kolpa

CONFIG := signoff/kolpa.toml
TYPICAL := steady efficiency idle bounce plain ea_loop iref_loop clamp_reference_loop clamp_reference_startup startup sequencing sequencing_reference driver

.PHONY: all typical check test signoff mismatch bounce-noload plots layout clean

all: typical

comma := ,

# Print the table even when a row misses, then keep signoff's exit status.
define simulate
	signoff sim $(CONFIG) $(1) --out $(2); \
	status=$$?; cat $(2)/spec/table.md || exit 1; exit $$status
endef

# typical-corner benches, one table of figures
typical:
	$(call simulate,$(TYPICAL) --corner tt --samples 0,build/typical)

check: test signoff

test:
	python3 -m pytest -q measure

# Run every configuration, then fail if any of them failed.
signoff: layout
	status=0; \
	for config in $(CONFIG) signoff/power.toml; do signoff run $$config || status=1; done; \
	exit $$status

# steady bench in 30 mismatch samples at tt and 3.0 V
mismatch:
	$(call simulate,steady --corner tt --samples 30 --at vdd=3.0,build/mismatch)

# bounce at no load, which no row reads, at the three corners
bounce-noload:
	$(call simulate,bounce_noload --corner tt$(comma)ss_cold$(comma)ff_hot --samples 0 -j 3,build/bounce_noload)

plots:
	python3 doc/plots.py build/signoff/kolpa/spec/bounce/tt build/signoff/kolpa/spec/steady/tt_vdd_3.3
	python3 doc/edges.py build/signoff/kolpa/spec/bounce/tt build/signoff/kolpa/spec/bounce/ss_cold build/signoff/kolpa/spec/bounce/ff_hot

# power cell drawn with the kit's PCells
layout: build/power.gds

build/power.gds: layout/power.py cells/power.sp
	mkdir -p build
	KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout $${PYTHON_EXE:-python3} layout/power.py $@

# picture of the drawn cell for the documents
doc/power_layout.png: build/power.gds layout/picture.py
	$${PYTHON_EXE:-python3} layout/picture.py build/power.gds $@

clean:
	rm -rf build
