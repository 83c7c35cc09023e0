# ==============================================================================
# Makefile  orrtrimwake build, typical run and sign-off
# ==============================================================================
CONFIG  := signoff/orrtrimwake.toml
PYTHON  ?= python3
BENCHES := trim regulation wake stability psrr iq noise bias_start

.PHONY: typical gmid pytest signoff test lock clean

# whole circuit at the typical corner, one bench after another
typical:
	@for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner tt --samples 0 || exit 1; done

gmid:
	$(PYTHON) gmid/build_tables.py --out build/gmid

pytest:
	$(PYTHON) -m pytest -q tests

lock:
	signoff lock

signoff:
	signoff run $(CONFIG)

# continuous integration: unit tests, gm/ID tables, then the whole sign-off
test: pytest gmid signoff

clean:
	rm -rf build
