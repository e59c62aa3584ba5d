MODE ?= fast
PYTHON ?= python3
CONFIG := signoff/volley_rx.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BLOCK_CONFIGS := $(sort $(filter-out $(CONFIG),$(CONFIGS)))
BLOCKS := rx_input_bias rx_integrator rx_couple rx_sampler rx_clkgen rx_bias
DRAWN := rx_integrator rx_bias rx_sampler
LAYOUTS := $(DRAWN:%=build/layout/%.gds)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
NETLISTS := $(BLOCKS:%=build/xschem/%.spice) build/ctrl/rx_ctrl.spice
KIT_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
STIMULI := build/stim/chain_fast.inc build/stim/chain_slow.inc build/stim/wake.inc
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
VENV := .venv
RUNS := build/signoff/volley_rx.sim
JOBS ?= 6

export PDK := ihp-sg13g2
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

ifeq ($(MODE),fast)
CHAIN := chain_fast
NOISE_FIGURE := input_uv
else ifeq ($(MODE),slow)
CHAIN := chain_slow
NOISE_FIGURE := slow_uv
else
$(error MODE is fast or slow)
endif

.PHONY: all netlists stimuli typ corners noise window crossings mismatch check test layout extract model logic flow clean

all: netlists stimuli

netlists: $(NETLISTS)

stimuli: $(STIMULI)

# whole chain at typical, decisions and errors
typ: netlists stimuli layout
	signoff sim $(CONFIG) $(CHAIN) --corner tt
	@cat $(RUNS).$(CHAIN)/spec/$(CHAIN)/tt/post.log

# whole chain at every corner
corners: netlists stimuli layout
	signoff sim $(CONFIG) $(CHAIN)
	@for log in $(RUNS).$(CHAIN)/spec/$(CHAIN)/*/post.log; do echo "$$log"; cat "$$log"; done

# .noise estimates of S1 in both windows; the row judges the 32 Mb/s one (input_uv) alone
noise: netlists layout | $(VENV)/bin/python
	signoff sim $(CONFIG) noise --corner tt
	@grep -h "$(NOISE_FIGURE)" $(RUNS).noise/spec/noise/*/post.log

# integration window at the slow corner, 1.08 V, -20 C: start, hold and sampler kick
window: netlists layout
	signoff sim sweep/crossings.toml window --corner slow --at vdd=1.08 --at temp=-20

# each block's shortest bench at the crossings of process, passives, 1.08 V and both
# temperature ends; outside CI
crossings: netlists stimuli layout | $(VENV)/bin/python
	signoff sim sweep/crossings.toml startup hpf gain levels loop window chain_fast \
	  --corner slow,fast,ss_bcs,ff_wcs --at vdd=1.08 --at temp=-20,85 -j $(JOBS) --out build/crossings

# loop gain over 30 fixed-seed mismatch samples at the slow and fast corners, and a second
# draw of the offset row at its worst corner; outside CI
mismatch: netlists layout | $(VENV)/bin/python
	signoff sim sweep/mismatch.toml loop_balanced --corner slow --at vdd=1.08 --at temp=-20 -j $(JOBS) --out build/mismatch/slow
	signoff sim sweep/mismatch.toml loop_balanced --corner fast --at vdd=1.32 --at temp=85 -j $(JOBS) --out build/mismatch/fast
	signoff sim $(CONFIG) offset --corner slow --samples 30 --seed 2 -j $(JOBS) --out build/mismatch/offset_seed2

# control logic around the model and its reset test in Icarus
logic: netlists | $(VENV)/bin/python
	@mkdir -p build/logic
	python3 -m volleyrx logic --dir build/logic --netlist build/ctrl/rx_ctrl.v

# control logic through the stock OpenROAD flow, routed and timed at both corners
flow:
	bash flow/run.sh build/flow

test: | $(VENV)/bin/python
	python3 -m pytest -q -p no:cacheprovider tests

# the drawn blocks' configurations on two cores beside the macro's, whose benches take the rest
check: netlists stimuli layout test
	@( status=0; for config in $(BLOCK_CONFIGS); do echo "signoff run $$config"; \
	  signoff run $$config -j 2 || status=1; done; exit $$status ) > build/check_blocks.log 2>&1 & \
	blocks=$$!; echo "signoff run $(CONFIG)"; signoff run $(CONFIG); status=$$?; \
	wait $$blocks; blocks_status=$$?; cat build/check_blocks.log; \
	test $$status -eq 0 && test $$blocks_status -eq 0

layout: $(LAYOUTS)

# magic exits 0 after a Tcl error, so the GDS is removed first and checked for
build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1
	@test -s $@ || { cat build/layout/$*.log; exit 1; }

# the drawn integrator, matched and extracted, then its one-stage gain and the chain's gain and
# common mode at tt on it
extract: layout netlists
	signoff extract signoff/rx_integrator.toml rx_integrator
	signoff sim signoff/rx_integrator.toml stage --corner tt -j 2
	signoff sim $(CONFIG) gain --corner tt --at vdd=1.2 --at temp=27

# the model fitted from block runs at tt, its gain against the transistors and its error rate,
# then the error rate against amplitude and its plot for the datasheet
model: netlists layout | $(VENV)/bin/python
	signoff sim $(CONFIG) model --corner tt --out build/model
	@grep -E "gain_error_db|model_.*_db|transistor_.*_db|^ber|^bits" build/model/spec/model/tt/command.log
	python3 -m volleyrx ber-curve build/model/spec/model/tt/model_parameters.json \
	  --amplitudes-mv 2.5 2.75 3 3.25 3.5 3.75 4 4.5 5 6 --bits 1000000 \
	  --dir build/model/curve --out build/model/ber_curve.csv
	python3 -m volleyrx plot ber build/model/ber_curve.csv --out doc/model_ber.png

clean:
	rm -rf build

# xschem exits 0 on a missing symbol, so the netlist is checked for its subcircuit
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1
	@grep -q '^.subckt $* ' $@ || { cat build/xschem/$*.log; rm -f $@; exit 1; }

# the control logic, synthesized by the stock flow and written as SPICE over the kit's cells
build/ctrl/rx_ctrl.v: rtl/rx_ctrl.sv flow/config.mk flow/constraint.sdc flow/run.sh
	bash flow/run.sh synth build/ctrl

build/ctrl/rx_ctrl.spice: build/ctrl/rx_ctrl.v volleyrx/gates.py | $(VENV)/bin/python
	python3 -m volleyrx gates $< --cells $(KIT_CELLS) --top rx_ctrl --out $@

# stimuli, bit 0 at the first clock rise that the bench reads
build/stim/chain_fast.inc: Makefile $(wildcard volleyrx/*.py) | $(VENV)/bin/python
	@mkdir -p build/stim
	python3 -m volleyrx stimulus --pattern prbs7 --period 31.25e-9 --clk0 625e-9 --amplitude 10e-3 --rise 1e-9 --out $@

build/stim/chain_slow.inc: Makefile $(wildcard volleyrx/*.py) | $(VENV)/bin/python
	@mkdir -p build/stim
	python3 -m volleyrx stimulus --pattern slow --period 250e-9 --clk0 1000e-9 --amplitude 10e-3 --rise 1e-9 --out $@

build/stim/wake.inc: Makefile $(wildcard volleyrx/*.py) | $(VENV)/bin/python
	@mkdir -p build/stim
	python3 -m volleyrx stimulus --pattern wake --bits 30 --period 31.25e-9 --clk0 31.25e-9 --amplitude 10e-3 --rise 1e-9 --node fast --out build/stim/wake_fast.inc
	python3 -m volleyrx stimulus --pattern wake --bits 10 --period 250e-9 --clk0 250e-9 --amplitude 10e-3 --rise 1e-9 --node slow --out build/stim/wake_slow.inc
	cat build/stim/wake_fast.inc build/stim/wake_slow.inc > $@

$(VENV)/bin/python: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	@touch $@
