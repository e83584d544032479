CELLS := flonda_damped flonda_lossless flonda_bias flonda_insw flonda_tmirror
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
PIP := $(PYTHON) -m pip install -q --disable-pip-version-check --root-user-action=ignore
CROSSING_CORNERS := ss_hot_lowv ff_cold_highv ff_hot_lowv ss_cold_rclow ff_hot_rchigh
CROSSING_BENCHES := ac1k ac8k thd quiescent tgain idd stab startup absent

.PHONY: all netlists check test signoff demo crossings clean

all: netlists

netlists: $(NETLISTS)

# xschem needs its own folder under HOME, which CI starts empty.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' --rcfile $(XSCHEMRC) -o build/netlist $<
	@grep -q '^.subckt $*' $@ || { echo "$@: no subcircuit $*"; rm -f $@; exit 1; }

test:
	$(PYTHON) -m pytest -q tests

signoff: netlists
	signoff run signoff/flonda.toml

check: netlists test signoff

demo: netlists
	$(PIP) numpy matplotlib
	$(PYTHON) -m flonda_meas.demo

# Once before the corners count as closed, not in CI. A row that misses at a
# crossing is a finding, so every case runs to the end and the summary comes
# last, failing on anything not met. The stab250 case moves the deck's first
# setting to 250 Hz with --at, so its figures named _1k belong to 250 Hz.
crossings: netlists
	@rm -rf build/crossings && mkdir -p build/crossings
	@for case in $(CROSSING_CORNERS) stab250; do \
	    if [ $$case = stab250 ]; then args="stab --corner tt --at ibias27=0.528n"; \
	    else args="$(CROSSING_BENCHES) --corner $$case"; fi; \
	    echo "crossing $$case"; start=$$(date +%s); \
	    signoff sim benches/crossings.toml $$args --samples 0 --out build/crossings/runs/$$case -j 2 \
	        > build/crossings/$$case.log 2>&1; \
	    echo "exit $$?" >> build/crossings/$$case.log; \
	    echo "wall $$(( $$(date +%s) - start ))" >> build/crossings/$$case.log; \
	done
	$(PYTHON) -m flonda_meas.crossings build/crossings $(CROSSING_CORNERS) stab250

clean:
	rm -rf build spec
