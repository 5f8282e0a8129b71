# jampll: the benches and sweeps. Every simulation runs through signoff (the project's sign-off
# command), one bench at one corner: `make ring CORNER=ss_hot`.
CORNER ?= tt
PY     := .venv/bin/python
CONFIG := signoff/jampll.toml

.PHONY: venv test layout extract layout-png loop loop-whole loop-cost swaps ring pump pfd div bias gate model jitter logic ring-settled signoff crossings crossings-loop pending clean

venv: $(PY)
$(PY):
	python3 -m venv .venv
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet numpy scipy matplotlib pytest cocotb==2.1.0

# the project's tests: measurement code against signals of known answer
test: $(PY)
	$(PY) -m pytest -q tests

# the ring's layout: Magic draws pll_ring from the kit's device generators (layout/ring.tcl) into
# build/layout/pll_ring.gds. Magic goes on after a script error, so the target fails unless the script
# printed its own last line and the GDS is there.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/pll_ring.gds
build/layout/pll_ring.gds: layout/ring.tcl
	@command -v magic >/dev/null || { echo "make layout: magic is not on PATH"; exit 1; }
	@test -f $(MAGICRC) || { echo "make layout: no $(MAGICRC)"; exit 1; }
	@mkdir -p build/layout && rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ring.tcl < /dev/null > build/layout/magic.log 2>&1; \
	  code=$$?; grep -q '^ring.tcl: wrote ' build/layout/magic.log && test -s $@ || \
	  { cat build/layout/magic.log; echo "make layout: Magic did not write $@ (exit $$code)"; exit 1; }
	@grep '^ring.tcl: ' build/layout/magic.log

# the ring's extracted netlist, as the benches simulate it: signoff extracts the layout (Magic, wiring
# capacitance), and layout/merge_parallel.py writes each group of parallel units as one device with m = N
extract: build/extracted/pll_ring.merged.spice
build/extracted/pll_ring.merged.spice: build/layout/pll_ring.gds layout/merge_parallel.py circuits/pll_ring.spice $(PY)
	@rm -f build/extracted/pll_ring.spice $@
	signoff extract signoff/ring.toml pll_ring -D merged=
	$(PY) layout/merge_parallel.py build/extracted/pll_ring.spice $@

# a picture of the drawn ring for the README (doc/plots/ring_layout.png), from the built GDS
layout-png: build/layout/pll_ring.gds
	$${PYTHON_EXE:-python3} layout/png.py build/layout/pll_ring.gds doc/plots/ring_layout.png 1000

# every bench whose cells hold pll_ring simulates its extracted netlist, so it needs the layout and extraction
loop loop-whole loop-cost swaps ring div gate model jitter logic ring-settled: extract

# the loop bench at one corner (default typical), from the preset start after the controller's search:
# the whole transistor loop, or the specification's two-run form where the fit and that run would pass
# the bench's CPU bound (LOOP_CPU_MAX_S, the specification's 30 minutes a corner); residual_pct, step_error_pct (against
# the sampled model), power_mw, spur_dbc, band, start, run lengths, CPU and wall times, each naming its run. signoff sim exits non-zero when any of the corner's rows fails: the
# target passes when the loop's figures are printed, and fails when they are not.
loop: $(PY)
	@mkdir -p build
	-signoff sim $(CONFIG) loop --corner $(CORNER) 2>&1 | tee build/loop-$(CORNER).log
	@grep -q 'residual_pct=' build/loop-$(CORNER).log || { echo "make loop: no residual_pct was printed"; exit 1; }

# the whole transistor loop from the preset start at one corner, whatever it costs (CI's loop bench takes
# the two-run form where that run passes the specification's 30 minutes a corner); the same figures as
# make loop. A result is recorded in the README, a failure too.
loop-whole: $(PY)
	@mkdir -p build
	-JAMPLL_MODE=whole signoff sim $(CONFIG) loop --corner $(CORNER) 2>&1 | tee build/loop-whole-$(CORNER).log
	@grep -q 'residual_pct=' build/loop-whole-$(CORNER).log || { echo "make loop-whole: no residual_pct was printed"; exit 1; }

# CPU seconds of one ngspice thread per simulated microsecond of the whole transistor loop (preset start)
# (signoff sim exits non-zero here because the loop's rows get no figure from this mode: the target
# passes when the cost line is printed, and fails when it is not)
loop-cost: $(PY)
	@mkdir -p build
	-JAMPLL_MODE=cost JAMPLL_COST_US=0.2 signoff sim $(CONFIG) loop --corner $(CORNER) > build/loop-cost.log 2>&1
	@grep -o 'cpu_sec_per_us=[0-9.]*' build/loop-cost.log || { cat build/loop-cost.log; exit 1; }

# the lock re-run after each block is swapped from behavioural to transistors, one at a time
swaps: $(PY)
	@mkdir -p build
	-JAMPLL_MODE=swaps signoff sim $(CONFIG) loop --corner $(CORNER) > build/swaps.log 2>&1
	@grep '^swap ' build/signoff/jampll.sim.loop/spec/loop/$(CORNER)/command.log || { cat build/swaps.log; exit 1; }

# one bench at CORNER (logic has no corners: the RTL in Icarus around the model fitted at tt)
ring pump pfd div bias gate model jitter logic: $(PY)
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# the whole sign-off, every bench at every corner, on both configurations (as CI runs it)
signoff: $(PY) layout extract
	signoff run $(CONFIG); a=$$?; signoff run signoff/ring.toml; b=$$?; test $$a -eq 0 -a $$b -eq 0

# the ring deck against the settled ring (settled/ring_settled.toml, outside CI): at each corner the 1.2 GHz
# lock point, range_high's point and the largest start step's point, each started as the controller does and
# read 12 us later. Two corners at a time; each corner's bench log and the table in build/ring-settled/.
# It fails when a corner gives no figure or a point differs from the ring deck by over 0.5 %.
SETTLED_CORNERS := tt ss_hot ss_cold ff_hot ff_cold
ring-settled: $(PY)
	@mkdir -p build/ring-settled && rm -f build/ring-settled/*.log
	@for c in $(SETTLED_CORNERS); do echo $$c; done | xargs -P 2 -I CORNER sh -c \
	  'echo "ring-settled: CORNER started"; signoff sim settled/ring_settled.toml settled --corner CORNER \
	   -D corner=CORNER > build/ring-settled/CORNER.signoff.log 2>&1; echo "ring-settled: CORNER ended, exit $$?"; \
	   cp build/signoff/ring-settled-CORNER.sim.settled/spec/settled/CORNER/command.log build/ring-settled/CORNER.log'
	$(PY) benches/ring_settled.py summary build/ring-settled $(SETTLED_CORNERS) > build/ring-settled/summary.md; \
	  code=$$?; cat build/ring-settled/summary.md; exit $$code

# each block's shortest bench at the crossings between the locked corners (crossings/crossings.toml,
# outside CI), two runs at a time; logs and signoff's tables in build/crossings/. It fails when a
# run gives no figure or a row misses. The results are in doc/crossings.md.
CROSSING_CORNERS := ff_hot_low_vdd_rc_high ss_cold_rc_low ff_hot_low_vdd sf_hot_low_vdd fs_hot_low_vdd sf_cold_high_vdd fs_cold_high_vdd
CROSSING_BENCHES := bias pump ring pfd model div gate
crossings: $(PY) extract
	@mkdir -p build/crossings
	@for b in $(CROSSING_BENCHES); do for c in $(CROSSING_CORNERS); do echo $$b:$$c; done; done | \
	  xargs -P 2 -n 1 sh crossings/run_one.sh
	$(PY) crossings/summary.py build/crossings $(CROSSING_BENCHES) -- $(CROSSING_CORNERS)

# the loop's bandwidth and margin, and the pump, at the supply and temperature crossings of each process
# (tt, ss and ff at 1.71 and 1.89 V, -40 and 125 C; crossings/crossings.toml, outside CI), two runs at a
# time, into build/crossings/ as above. The results are in doc/crossings.md.
LOOP_CROSSING_CORNERS := tt_cold_low_vdd tt_hot_low_vdd tt_cold_high_vdd tt_hot_high_vdd ss_cold_high_vdd ss_hot_high_vdd ff_cold_low_vdd ff_hot_low_vdd
LOOP_CROSSING_BENCHES := model pump
crossings-loop: $(PY) extract
	@mkdir -p build/crossings
	@for b in $(LOOP_CROSSING_BENCHES); do for c in $(LOOP_CROSSING_CORNERS); do echo $$b:$$c; done; done | \
	  xargs -P 2 -n 1 sh crossings/run_one.sh
	$(PY) crossings/summary.py build/crossings $(LOOP_CROSSING_BENCHES) -- $(LOOP_CROSSING_CORNERS)

# the controller through the kit's stock OpenROAD flow into build/flow (reports in build/flow/reports,
# metrics in build/flow/logs); `signoff sim signoff/jampll.toml flow` judges the same run in its own folder
.PHONY: flow
flow:
	flow/run.sh

pending:
	@cat signoff/pending

clean:
	rm -rf build
