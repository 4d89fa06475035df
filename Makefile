CONFIG := signoff/regulator.toml

.PHONY: all typical layout layout-png plots records records-model records-temperature records-ripple records-psrr records-mismatch test clean

all: typical

# the regulator's benches at typical, with the table of results
BENCHES := ref dc startup ramp psrr loop iq limleak clamp life tc divider pause gaps sag model

# every bench runs, the failed ones are listed at the end
typical: layout
	@failed=""; \
	for bench in $(BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner tt --out build/typical/$$bench || failed="$$failed $$bench"; \
	done; \
	if [ -n "$$failed" ]; then echo "failed:$$failed"; exit 1; fi

# the six leaf cells from layout/core.tcl, as build/layout/CELL.gds, the rhigh layers that Magic leaves
# out, then the top cell from the leaves' GDS, and the extractions with the estimated n-well junctions
LEAVES := ref startup ea divider pass limiter
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout:
	rm -rf build/layout build/wells build/extracted && mkdir -p build/layout
	cd build/layout && LEAVES="$(LEAVES)" magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/core.tcl </dev/null
	$(PYTHON_EXE) scripts/rhigh_layers.py build/layout/pass.gds
	cd build/layout && LEAVES=regulator magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/core.tcl </dev/null
	signoff extract -D divider_extracted= -D limiter_extracted= signoff/core.toml divider limiter
	python3 scripts/wells.py netlist build/extracted build/wells divider limiter
	@# A leaf's layout fault stops the top cell's match, and the leaf's own LVS must still report it, so the
	@# layout is kept; with no build/wells/regulator.spice every check of the top cell then fails.
	if signoff extract -D regulator_extracted= signoff/top.toml regulator; then \
		python3 scripts/wells.py netlist build/extracted build/wells regulator; \
	else echo "layout: the top cell does not match its schematic, so build/wells/regulator.spice is not written"; fi

# doc/layout_CELL.png, one picture of each drawn leaf and of the top cell
layout-png: layout
	$(PYTHON_EXE) scripts/layout_png.py build/layout doc

# doc/psrr.png and doc/loadstep.png, generated from this psrr and life run at tt, slow and fast,
# with the figures read off them in build/plots/figures.txt; doc/line.png and doc/temperature.png
# from the model bench's run that the records read
plots: layout records-temperature
	signoff sim $(CONFIG) psrr life --corner tt,slow,fast -j 3 --out build/plots
	python3 scripts/plots.py build/plots doc
	python3 scripts/model_plots.py build/records/model doc

# records too long for CI, each a table in build/records, gathered into doc/records.rst
records: records-temperature records-ripple records-psrr records-mismatch
	python3 scripts/records.py document build/records doc/records.rst

# the model fitted from block runs at each corner, which the model records read
records-model: layout
	signoff sim $(CONFIG) model --corner tt,slow,fast -j 3 --out build/records/model

records-temperature records-ripple records-psrr: records-%: records-model
	python3 scripts/records.py table $* build/records/model build/records/$*.rst

records-mismatch: layout
	signoff sim $(CONFIG) startup --corner tt --schematic --samples 300 --at vdd=2.0 --at iload=8u -j 8 --out build/records/mismatch
	python3 scripts/records.py table mismatch build/records/mismatch build/records/mismatch.rst

test: layout
	python3 -m pytest -q tests
	signoff run signoff/core.toml
	signoff run signoff/top.toml
	signoff run $(CONFIG)
	@echo "open items, signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
