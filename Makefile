# ==============================================================================
# Makefile  GUMTIA build, benches, tables and tests
# ==============================================================================
CONFIG  ?= signoff/gumtia.toml
CORNER  ?= tt
BENCH   ?= ac
PYTHON  ?= python3

.PHONY: all bench poles plots tables test signoff clean

# ------------------------------------------------------------------------------
# Whole receiver at typical
# ------------------------------------------------------------------------------
all:
	signoff sim $(CONFIG) ac --corner tt
	signoff sim $(CONFIG) link --corner tt

bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Pole list of the main loop from the loop bench's response
poles:
	signoff sim $(CONFIG) loop --corner $(CORNER)
	$(PYTHON) tools/poles.py --order 5 --from-hz 2e6 build/signoff/gumtia.sim.loop/spec/loop/$(CORNER)/loop.txt

# Datasheet curves, written to doc/ from fresh runs
plots:
	signoff sim $(CONFIG) ac
	signoff sim $(CONFIG) eye --corner tt
	$(PYTHON) tools/plots.py --ac build/signoff/gumtia.sim.ac/spec/ac --eye build/signoff/gumtia.sim.eye/spec/eye/tt/eye.txt

# ------------------------------------------------------------------------------
# Sizing tables
# ------------------------------------------------------------------------------
tables:
	$(PYTHON) tools/devsweep.py --corner $(CORNER) --out build/tables/$(CORNER)
	$(PYTHON) tools/tables.py --data build/tables/$(CORNER) --out build/tables/$(CORNER)

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
test:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build
