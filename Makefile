# Kolpa

CONFIG := signoff/kolpa.toml
TYPICAL := steady efficiency idle bounce ea_loop iref_loop startup sequencing driver

.PHONY: all typical check test signoff plots clean

all: typical

# typical-corner benches, one table of figures
# Print the table even when a row misses, then keep signoff's exit status.
typical:
	signoff sim $(CONFIG) $(TYPICAL) --corner tt --samples 0 --out build/typical; \
	status=$$?; cat build/typical/spec/table.md || exit 1; exit $$status

check: test signoff

test:
	python3 -m pytest -q measure

signoff:
	@mkdir -p build
	signoff run $(CONFIG) | tee build/signoff.log
	@tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)'

plots:
	python3 doc/plots.py build/signoff/kolpa/spec/bounce/tt build/signoff/kolpa/spec/steady/tt_vdd_3.3

clean:
	rm -rf build
