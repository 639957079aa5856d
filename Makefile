SHELL := /bin/bash
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(wildcard cells/*.sch)
NETLISTS := $(patsubst cells/%.sch,build/netlist/%.spice,$(CELLS))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
JOBS ?= 4
comma := ,

.PHONY: all netlist bench startup crossings loop logic lock model model-drift pwcl-preset pwcl-mismatch pwcl-start pwcl-recover pwcl-step pwcl-continuous duty-trace budget layout datasheet sweep test test-measure plots clean

all: netlist

netlist: $(NETLISTS)

build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/netlist -N $*.spice $< >build/netlist/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; exit 1; }

# every block bench at one corner; the step bench needs a stored state, so it runs through make pwcl-step,
# and the 3 us start-up and recovery benches run through make pwcl-start and make pwcl-recover; div_hot
# counts only in its sign-off post at the row's 125 C, so it runs through signoff sim
SHORT_BENCHES := $(filter-out benches/pwcl_step.sp benches/pwcl_start.sp benches/pwcl_recover.sp benches/div_hot.sp,$(wildcard benches/*.sp))
bench: netlist
	python3 tools/benches --corner $(CORNER) $(SHORT_BENCHES)

# the blocks with state started from a supply ramp, one run at a time; the pfd at every corner
STARTUP_CORNERS := tt,slow,fast
PFD_STARTUP_CORNERS := tt,slow,fast,sf,fs
startup: netlist
	@mkdir -p build/startup
	status=0; \
	python3 -m tenvara.startup --corner $(PFD_STARTUP_CORNERS) --record build/startup/pfd.csv pfd || status=1; \
	python3 -m tenvara.startup --corner $(STARTUP_CORNERS) --record build/startup/figures.csv div div2 mon || status=1; \
	exit $$status

# each block's shortest testbench at the crossings of the ranges; figures, failures too, go to doc/sweep
CROSSINGS := slow_cold,fast_hot_low,slow_bcs,fast_wcs
crossings: netlist
	@mkdir -p doc/sweep
	decks=$$(python3 -c "import tomllib; print(' '.join('benches/' + deck for deck in tomllib.load(open('benches/crossings.toml', 'rb'))['decks']))") && \
	  test -n "$$decks" && python3 tools/benches --jobs $(JOBS) --corner $(CROSSINGS) --record doc/sweep/crossings.csv $$decks

# whole transistor loop at tt, N = 16
loop: netlist
	python3 -m tenvara.loop --corner $(CORNER) --out build/loop/$(CORNER)

# tenvara_ctrl's self-checking testbench and its reset test in Icarus
logic:
	python3 tools/logic all --check

# cold start of tenvara_ctrl with the real-number models, typical parameters, N = 8 and 16
lock:
	python3 -m tenvara.lock --params tests/cases/model_tt.txt --out build/lock

# loop model fitted to block runs at one corner, figures over N = 8 to 16
model: netlist
	python3 -m tenvara.model_bench --corner $(CORNER) --out build/model/$(CORNER)

# settled states of the duty testbench for the sign-off run, after any change to the PWCL's cells
pwcl-preset: netlist
	python3 -m tenvara.duty preset --jobs $(JOBS) --out build/duty/preset

# pump offset of the whole mismatch sample and of one block at a time, tt, 1 GHz, loop open
MISMATCH_SEEDS ?= 1-8
pwcl-mismatch: netlist
	python3 -m tenvara.mismatch offset --seed $(MISMATCH_SEEDS) --jobs $(JOBS) --out build/mismatch/offset

# duty at the load in runs from the duty testbench towards the whole loop, tt, 1000 MHz; not in the sign-off run
duty-trace: netlist
	python3 -m tenvara.duty_trace --out build/duty_trace

# start-up with z at a rail, from a dead supply and after a long disable, at 1 GHz
pwcl-start: netlist
	python3 -m tenvara.start --corner $(CORNER) --jobs $(JOBS) --out build/start

# the load clock stopped by the gain stage at a rail, 1 GHz, with and without tenvara_ctrl's pulse on pwcl_en
RECOVER_CORNERS := tt slow
RECOVER_CASES := hold_up hold_down hold_up_flip hold_down_flip recover_up recover_down
pwcl-recover: netlist
	status=0; for corner in $(RECOVER_CORNERS); do \
	  python3 -m tenvara.start --corner $$corner --case $(RECOVER_CASES) --jobs 3 --out build/recover || status=1; \
	done; exit $$status

# both input steps at 500 and 1000 MHz at one corner, from the stored states, the two steps side by side
pwcl-step: netlist
	status=0; for fclk in 500 1000; do \
	  python3 -m tenvara.step --corner $(CORNER) --fclk $$fclk --jobs 2 --out build/step/$(CORNER)-$$fclk || status=1; \
	done; exit $$status

# fast at 500 MHz and 50 % input in one run from precharge, with div2 as its operating point leaves it and
# started flipped; not in the sign-off run
pwcl-continuous: netlist
	status=0; for flip in "" --flip; do \
	  python3 -m tenvara.duty continuous --corner fast --fclk 500 --din 50 $$flip \
	    --out build/continuous/fast-500-50$${flip:+-flip} || status=1; \
	done; exit $$status

# codes calibrated at one end of temperature and supply and run at the other, both ways, tt
model-drift: netlist
	python3 -m tenvara.model_drift --out build/model_drift

budget layout datasheet:
	@echo "make $@: not built yet (listed in signoff/pending)"; exit 1

# whole transistor loop and every block bench at every corner; the figures, failures too, go to doc/sweep
SWEEP_CORNERS := tt slow fast sf fs
sweep: netlist
	@mkdir -p doc/sweep
	status=0; for corner in $(SWEEP_CORNERS); do \
	  python3 -m tenvara.loop --form whole --corner $$corner --out build/loop/$$corner >doc/sweep/loop-$$corner.txt 2>&1 || status=1; \
	  : >doc/sweep/pwcl_step-$$corner.txt; for fclk in 500 1000; do \
	    python3 -m tenvara.step --corner $$corner --fclk $$fclk --out build/step/$$corner-$$fclk \
	      >>doc/sweep/pwcl_step-$$corner.txt 2>&1 || status=1; \
	  done; \
	done; \
	python3 tools/benches --corner $(subst $(eval) ,$(comma),$(SWEEP_CORNERS)) --record doc/sweep/benches.csv $(SHORT_BENCHES) || status=1; \
	exit $$status

test-measure:
	python3 -m pytest -q tests

test: netlist test-measure
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

plots:
	python3 tools/plots

clean:
	rm -rf build
