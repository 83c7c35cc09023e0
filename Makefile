# ==============================================================================
# Makefile  orrtrimwake build, typical run and sign-off
# ==============================================================================
CONFIG  := signoff/orrtrimwake.toml
# every configuration in signoff/; *.limits.toml files are only included by them
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON  ?= python3
BENCHES := trim regulation wake stability psrr iq noise bias_start ref_start model supply_step glitch \
           enable_split isolation trim_syn regulation_syn wake_syn stability_syn psrr_syn iq_syn noise_syn model_syn

.PHONY: typical gmid pytest signoff test lock records clean

# whole circuit at the typical corner, one bench after another
typical: layout
	@for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner tt --samples 0 || exit 1; done

gmid:
	$(PYTHON) gmid/build_tables.py --out build/gmid

# drawn blocks, one script each
DRAWN := vref refassist cref enbuf bias ea passfet fbdiv

.PHONY: layout
layout: $(DRAWN:%=build/gds/%.gds) build/gds/orrtrimwake.gds

# the assembled macro, from the blocks' GDS, with its LEF abstract
build/gds/orrtrimwake.gds: layout/orrtrimwake.py layout/kit.py $(DRAWN:%=build/gds/%.gds)
	$(PYTHON) layout/orrtrimwake.py --out $@ --lef build/lef/orrtrimwake.lef

build/gds/vref.gds: cells/vref_netlist.py
build/gds/ea.gds: cells/ea.spice

build/gds/%.gds: layout/%.py layout/kit.py
	$(PYTHON) layout/$*.py --out $@

# wire loads between the blocks, read from the assembled macro's extraction (benches/wire_loads.spice)
.PHONY: wire_loads
wire_loads: layout
	signoff extract signoff/orrtrimwake.toml $(filter-out refassist,$(DRAWN))
	signoff extract signoff/refassist.toml refassist
	signoff extract signoff/macro.toml orrtrimwake
	$(PYTHON) layout/wire_loads.py

# long model records, outside CI: VOUT over temperature, trim curves, noise spectrum
records: layout
	$(PYTHON) model/records.py

pytest:
	$(PYTHON) -m pytest -q tests

lock:
	signoff lock

# every configuration in signoff/, each one whole
signoff: layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# continuous integration: unit tests, gm/ID tables, then the whole sign-off
test: pytest gmid layout signoff

clean:
	rm -rf build
