# jampll: the benches and sweeps. Every simulation runs through signoff (the project's sign-off
# command), one bench at one corner: `make ring CORNER=ss_hot`.
CORNER ?= tt
PY     := .venv/bin/python
CONFIG := signoff/jampll.toml

.PHONY: venv test loop loop-cost swaps ring pump pfd div bias gate signoff pending clean

venv: $(PY)
$(PY):
	python3 -m venv .venv
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet numpy scipy matplotlib pytest

# the project's tests: measurement code against signals of known answer
test: $(PY)
	$(PY) -m pytest -q tests

# the whole transistor loop at one corner (default typical): residual_pct, power_mw, run length, wall time
loop: $(PY)
	signoff sim $(CONFIG) loop --corner $(CORNER)

# seconds per simulated microsecond of the whole transistor loop (0.2 us at the corner)
loop-cost: $(PY)
	JAMPLL_MODE=cost JAMPLL_COST_US=0.2 signoff sim $(CONFIG) loop --corner $(CORNER)

# the lock re-run after each block is swapped from behavioural to transistors, one at a time
swaps: $(PY)
	JAMPLL_MODE=swaps signoff sim $(CONFIG) loop --corner $(CORNER)

ring pump pfd div bias gate:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# the whole sign-off, every bench at every corner (as CI runs it)
signoff: $(PY)
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build
