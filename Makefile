# woomix builds, tests and sign-off

PYTHON ?= python3
# the machine's Python with the klayout module, for the layout script
PYTHON_EXE ?= python3
CORNER ?= tt

.PHONY: setup all rtl synth layout floorplan test signoff check system model sar flow rf_during_search two_tone datasheet_runs datasheet_plots characterize plots crossed pending clean

all: rtl synth layout

# Python packages of the measurement code and tests, pinned
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

rtl:
	$(MAKE) -C rtl cosim

synth:
	$(MAKE) -C rtl synth

# the drawn mixer core: the kit's Magic device generators, placed and wired by klayout.db
layout: build/gds/mixer_core.gds build/extracted/mixer_core_merged.spice

build/gds/mixer_core.gds: layout/mixer_core.py
	$(PYTHON_EXE) layout/mixer_core.py $@

# Magic's extraction, then one device per set of parallel fingers
build/extracted/mixer_core_merged.spice: build/gds/mixer_core.gds layout/merge_fingers.py circuits/mixer_core.spice
	signoff extract -D core_netlist= signoff/woomix.toml mixer_core
	$(PYTHON) layout/merge_fingers.py build/extracted/mixer_core.spice $@

# floor plan figure of the design notes, from the script's own GDS
floorplan: build/gds/mixer_core.gds
	$(PYTHON_EXE) layout/floorplan.py $< doc/figures/mixer_core_floorplan.png

test: setup rtl
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, each run whole
signoff: rtl layout
	@status=0; for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue;; esac; \
	    signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "signoff/pending (not met or not built yet):"
	@cat signoff/pending

# the README's test command: build, tests, sign-off, then the open list
check: setup all test signoff pending

# the main job: the whole circuit at one corner
system: setup rtl layout
	signoff sim signoff/woomix.toml system --corner $(CORNER) --samples 0

# the model bench alone at one corner: block runs, parameter fit, baseband model, one whole-circuit gain run
model: setup rtl layout
	signoff sim signoff/woomix.toml model --corner $(CORNER) --samples 0

# the SAR's self-checking bench and reset test in Icarus
sar:
	$(PYTHON) benches/sar.py

# the SAR through the stock OpenROAD flow on sky130hd, about 3 min on one thread
flow:
	$(PYTHON) benches/flow.py

# The system search at tt with a 2.44 GHz tone at the port until the last decision, at two levels
# (design run, outside CI). signoff sim exits 1 when the residual is over 8 mV, which is a result
# here, so only a run that printed no residual fails.
SEARCH_DBM ?= -70 -60
rf_during_search: setup rtl layout
	@for level in $(SEARCH_DBM); do \
	    signoff sim signoff/woomix.toml system --corner tt --samples 0 --at search_dbm=$$level \
	        --out build/rf_during_search_$$level; \
	done
	@status=0; for level in $(SEARCH_DBM); do \
	    values=build/rf_during_search_$$level/spec/values.csv; \
	    residual=$$(awk -F, '$$1 == "residual_offset" {print $$3}' $$values 2>/dev/null); \
	    before=$$(awk -F, '$$1 == "offset_before" {print $$3}' $$values 2>/dev/null); \
	    if echo "$$residual" | grep -Eqx '[0-9.]+(e[-+]?[0-9]+)?'; then \
	        echo "search tone at $$level dBm: residual_mv = $$residual, before_mv = $$before"; \
	    else \
	        echo "search tone at $$level dBm: no residual offset, see build/rf_during_search_$$level/spec"; status=1; \
	    fi; \
	done; exit $$status

# Two tones at the port giving 10 and 11 MHz IF, -25 and -20 dBm each, at tt (design run, outside
# CI). No row judges the bench, so only a run whose post step printed no IIP3 fails.
two_tone: setup rtl layout
	-signoff sim benches/design_runs.toml two_tone --corner tt --samples 0 --at prf_dbm=-25,-20 -j 2 --out build/two_tone
	@status=0; for level in -25.0 -20.0; do \
	    run=build/two_tone/spec/two_tone/tt_prf_dbm_$$level; \
	    if grep -Eq '^iip3_dbm = -?[0-9.]+(e[-+]?[0-9]+)?$$' $$run/post.log 2>/dev/null; then \
	        echo "two tones at $$level dBm each:"; grep -E '^[a-z0-9_]+ = ' $$run/post.log | sed 's/^/    /'; \
	    else \
	        echo "two tones at $$level dBm each: no IIP3, see $$run"; status=1; \
	    fi; \
	done; exit $$status

# Design runs of the datasheet, outside CI: the compression bench at both band edges with the LO
# moved with them, at tt and ss_hot, its first tone at -14 and -10 dBm at tt (the whole circuit's
# large-signal gain), and the noise bench at the corners that CI leaves out. signoff
# sim exits 1 when a figure misses its row (the noise figure at ff_hot), which is a result here, so
# only a run that left no figures fails.
DESIGN_RUNS = edge_low edge_high large_signal noise_extremes
datasheet_runs: setup rtl layout
	-signoff sim signoff/woomix.toml compression --corner tt,ss_hot --samples 0 -j 2 \
	    --at frf=2.402e9 --at flo=1.196e9 --out build/design/edge_low
	-signoff sim signoff/woomix.toml compression --corner tt,ss_hot --samples 0 -j 2 \
	    --at frf=2.480e9 --at flo=1.235e9 --out build/design/edge_high
	-signoff sim signoff/woomix.toml compression --corner tt --samples 0 -j 2 --at prf_dbm=-14,-10 \
	    --out build/design/large_signal
	-signoff sim signoff/woomix.toml noise --corner ss_cold,ff_hot --samples 0 -j 2 --out build/design/noise_extremes
	@status=0; for run in $(DESIGN_RUNS); do \
	    rows=$$(tail -n +2 build/design/$$run/spec/values.csv 2>/dev/null | wc -l); \
	    echo "$$run: $$rows figures in build/design/$$run/spec/values.csv"; \
	    [ "$$rows" -gt 0 ] || status=1; \
	done; exit $$status

# doc/figures/ datasheet figures from the sign-off run and the design runs outside CI
datasheet_plots:
	$(PYTHON) -m woomix.plots datasheet build/signoff/woomix --design $(addprefix build/design/,$(DESIGN_RUNS))

characterize: layout
	$(PYTHON) -m woomix.characterize $(CORNER)

# doc/figures/x_waveform.png from the characterization runs at the four corners
plots: layout
	for corner in tt ss_hot ss_cold ff_hot; do $(PYTHON) -m woomix.characterize $$corner || exit 1; done
	$(PYTHON) -m woomix.plots

# shortest benches at the crossed corners of benches/crossed_corners.toml, outside CI
CROSSED ?= ff_hot_lowv,ff_hot_highrc,ff_cold,ss_cold_lowrc,ss_hot_lowrc,ss_cold_highv,sf_hot,fs_hot
JOBS ?= 2
crossed: setup rtl layout
	signoff sim benches/crossed_corners.toml tia startup compression --corner $(CROSSED) --samples 0 -j $(JOBS) --out build/crossed

clean:
	rm -rf build
