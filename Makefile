CELLS := flonda_damped flonda_lossless flonda_bias flonda_insw flonda_tmirror
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
PIP := $(PYTHON) -m pip install -q --disable-pip-version-check --root-user-action=ignore
CROSSING_CORNERS := ss_hot_lowv ff_cold_highv ff_hot_lowv ss_cold_rclow ff_hot_rchigh
CROSSING_BENCHES := ac1k ac8k thd quiescent tgain idd stab startup absent

.PHONY: all netlists layout layout-plots model model-fit model-seeds datasheet-plots records record-plots check test signoff demo crossings startup-stress trim-record clean

all: netlists layout model

netlists: $(NETLISTS)

# xschem needs its own folder under HOME, which CI starts empty.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' --rcfile $(XSCHEMRC) -o build/netlist $<
	@grep -q '^.subckt $*' $@ || { echo "$@: no subcircuit $*"; rm -f $@; exit 1; }

# The two drawn sections, from the Magic script, headless. Magic reads and
# writes in the folder it runs in, so it runs in build/layout.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := build/layout/flonda_damped.gds build/layout/flonda_lossless.gds

BLOCKS := build/layout/flonda_bias.gds build/layout/flonda_insw.gds build/layout/flonda_tmirror.gds

layout: $(LAYOUTS) $(BLOCKS)

$(LAYOUTS) &: layout/flonda_core.tcl layout/lib.tcl
	@mkdir -p build/layout
	cd build/layout && rm -f *.mag flonda_damped.gds flonda_lossless.gds && \
	    magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/flonda_core.tcl > magic.log 2>&1 \
	    || { tail -20 magic.log; exit 1; }
	@for f in $(LAYOUTS); do [ -s $$f ] || { echo "$$f: not written"; tail -20 build/layout/magic.log; exit 1; }; done

# The bias tree, the input switch and the test mirror, each from its own
# script in a folder of its own, so that the kit's device cells of one run
# never meet another's.
$(BLOCKS): build/layout/%.gds: layout/%.tcl layout/lib.tcl
	@rm -rf build/layout/$* && mkdir -p build/layout/$*
	cd build/layout/$* && \
	    magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/$*.tcl > magic.log 2>&1 \
	    || { tail -20 magic.log; exit 1; }
	@[ -s build/layout/$*/$*.gds ] || { echo "$@: not written"; tail -20 build/layout/$*/magic.log; exit 1; }
	cp build/layout/$*/$*.gds $@

# The behavioural model, for records outside CI. The model bench compiles
# its own copy in each run folder.
model: build/model/flonda.osdi

build/model/flonda.osdi: model/flonda.va
	@mkdir -p build/model
	openvaf $< -o $@

# The model fitted by its bench at the three corners on the nominal seed,
# for the long records. Each corner's folder holds its command.log and
# header.spice.
MODEL_RUN ?= build/model_fit/spec/model
RECORD_CORNERS := tt ss_cold ff_hot

model-fit: netlists layout
	signoff sim signoff/flonda.toml model --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out build/model_fit

# Long records of the model, outside CI. A point that fails is kept in its
# record with the reason and marked on its plot. Both records and the plots
# run to the end, and the target fails when any point has failed.
RECORD_ARGS = --run $(MODEL_RUN) --osdi build/model/flonda.osdi --out build/records -j 2

records: model model-fit
	@mkdir -p build/records
	@status=0; for record in f0 thd; do echo "record $$record"; \
	    $(PYTHON) -m flonda_meas.records $$record $(RECORD_CORNERS) $(RECORD_ARGS) || status=1; \
	done; \
	$(PYTHON) -m flonda_meas.record_plots build/records doc/img || status=1; \
	exit $$status

record-plots:
	$(PYTHON) -m flonda_meas.record_plots build/records doc/img

# The datasheet's layout plots, with KLayout's Python module.
PYTHON_KLAYOUT ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
layout-plots: layout
	$(PYTHON_KLAYOUT) layout/plot_layout.py build/layout/flonda_damped.gds doc/img/layout_damped.png
	$(PYTHON_KLAYOUT) layout/plot_layout.py build/layout/flonda_lossless.gds doc/img/layout_lossless.png
	$(PYTHON_KLAYOUT) layout/plot_layout.py build/layout/flonda_bias.gds doc/img/layout_bias.png
	$(PYTHON_KLAYOUT) layout/plot_layout.py build/layout/flonda_insw.gds doc/img/layout_insw.png
	$(PYTHON_KLAYOUT) layout/plot_layout.py build/layout/flonda_tmirror.gds doc/img/layout_tmirror.png

# The datasheet's response, mismatch and supply-rejection plots, from the
# files of the last signoff run of the channel, and its noise plot from a
# run of the noise bench, which no row reads, at the three corners.
datasheet-plots:
	$(PIP) numpy matplotlib
	signoff sim signoff/flonda.toml noise --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out build/noise
	$(PYTHON) -m flonda_meas.datasheet_plots build/signoff/flonda doc/img build/noise

test:
	$(PYTHON) -m pytest -q tests

signoff: netlists layout
	signoff run signoff/flonda_core.toml
	signoff run signoff/flonda_blocks.toml
	signoff run signoff/flonda.toml

check: netlists layout test signoff

demo: netlists layout
	$(PIP) numpy matplotlib
	$(PYTHON) -m flonda_meas.demo

# Once before the corners count as closed, not in CI. A row that misses at a
# crossing is a finding, so every case runs to the end and the summary comes
# last, failing on anything not met. The stab250 case moves the deck's first
# setting to 250 Hz with --at, so its figures named _1k belong to 250 Hz.
crossings: netlists layout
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

# Once after a change to the lossless section, not in CI. A copy of the
# working tree gets tests/cases/startup_stress_a2.patch, which sets the
# lossless section's net loss to its design value less four sigma, and runs
# start-up, both absent inputs at both settings and a sensor overload at the
# three corners. Every case runs to the end and the summary comes last.
STRESS_CORNERS := tt ss_cold ff_hot
STRESS_BENCHES := startup absent absent8k overload

startup-stress:
	@rm -rf build/stress && mkdir -p build/stress/tree
	git ls-files -z | rsync -a --from0 --files-from=- ./ build/stress/tree/
	patch -d build/stress/tree -p1 < tests/cases/startup_stress_a2.patch
	$(MAKE) -C build/stress/tree netlists layout
	@for case in $(STRESS_CORNERS); do \
	    echo "stress $$case"; start=$$(date +%s); \
	    (cd build/stress/tree && signoff sim benches/startup_stress.toml $(STRESS_BENCHES) --corner $$case \
	        --samples 0 --out ../runs/$$case -j 2) > build/stress/$$case.log 2>&1; \
	    echo "exit $$?" >> build/stress/$$case.log; \
	    echo "wall $$(( $$(date +%s) - start ))" >> build/stress/$$case.log; \
	done
	$(PYTHON) -m flonda_meas.crossings --title "Start-up stress, net loss at its design value less four sigma" \
	    build/stress $(STRESS_CORNERS)

# Outside CI. The two-point trim on the model at every corner and seed, from
# the model bench's runs in MODEL_RUNS (make model-seeds), into
# build/trim/residual.csv. Every case runs to the end, and a case that fails
# makes the target fail.
MODEL_RUNS ?= build/model_seeds
TRIM_SAMPLES := 30

model-seeds: netlists layout
	signoff sim signoff/flonda.toml model --corner tt,ss_cold,ff_hot --samples $(TRIM_SAMPLES) -j 4 --out build/model_seeds

trim-record: model
	@rm -rf build/trim && mkdir -p build/trim
	$(PYTHON) -m flonda_meas.trim $(MODEL_RUNS)/spec/model --osdi build/model/flonda.osdi --out build/trim \
	    --corners tt ss_cold ff_hot --samples $(TRIM_SAMPLES) --jobs 2

clean:
	rm -rf build spec
