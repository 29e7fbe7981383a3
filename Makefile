CORNER ?= tt
NFRAC ?= 8.825
EVENT ?= refloss:20
BLOCK ?= vco
STATED ?= $(BUILD)/signoff/tonra/spec/values.csv
STATED_RUN ?= make test
DOUBLED_RUN ?= make wires
SHEET_RUN ?=

CORNERS := tt ss ff
BLOCKS := vco div pdpi driver
CONFIG := signoff/tonra.toml
BUILD := build
JOBS ?= $(shell nproc)
FLOW_RUN ?= $(BUILD)/flow
FLOW_CORES ?= 4
PYTHON_EXE ?= python3

.PHONY: all packages build check-corner check-nfrac check-block check-event loop model noise-words bench crossings spur-cross power-blocks datasheet wires flow plots plot-figures plot-layout test ctest clean

all: build

# Debian packages of the build, installed when missing (as root)
packages:
	@sh scripts/install_packages.sh packages.txt

build: packages
	cmake -S . -B $(BUILD) -DCMAKE_BUILD_TYPE=Release
	cmake --build $(BUILD) -j $(JOBS)
	iverilog -g2012 -o $(BUILD)/loop_logic.vvp benches/cosim/loop_logic.sv rtl/tonra_modulator.sv

check-corner:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	*) echo "error: CORNER=$(CORNER) is not one of: $(CORNERS)" >&2; exit 2 ;; esac

check-nfrac:
	@awk -v n="$(NFRAC)" 'BEGIN { if (n !~ /^[0-9]+(\.[0-9]+)?$$/ || n + 0 < 8.0 || n + 0 > 9.6) { \
	    print "error: NFRAC=" n " is not a number from 8.0 to 9.6" > "/dev/stderr"; exit 2 } }'

check-event:
	@awk -v e="$(EVENT)" 'BEGIN { n = split(e, part, ":"); v = part[2]; \
	    if (e == "coldstart") exit 0; \
	    if (n == 2 && part[1] == "refloss" && v ~ /^[0-9]+$$/ && v + 0 >= 1 && v + 0 <= 10000) exit 0; \
	    if (n == 2 && part[1] == "step" && v ~ /^-?[0-9]+(\.[0-9]+)?$$/ && v + 0 != 0 && v * v < 250000) exit 0; \
	    if (n == 2 && part[1] == "nfrac" && v ~ /^[0-9]+(\.[0-9]+)?$$/ && v + 0 >= 8.0 && v + 0 <= 9.6) exit 0; \
	    print "error: EVENT=" e " is not coldstart, refloss:N (1 to 10000), step:PS (below 500 ps) or nfrac:VALUE (8.0 to 9.6)" > "/dev/stderr"; exit 2 }'

check-block:
	@case " $(BLOCKS) " in *" $(BLOCK) "*) ;; \
	*) echo "error: BLOCK=$(BLOCK) is not one of: $(BLOCKS)" >&2; exit 2 ;; esac

loop: check-corner check-nfrac build
	NFRAC=$(NFRAC) signoff sim $(CONFIG) loop --corner $(CORNER)

model: check-corner check-nfrac check-event build
	NFRAC=$(NFRAC) EVENT=$(EVENT) signoff sim $(CONFIG) model --corner $(CORNER)

# the jitter part's sensitivity and noise decks alone at the lock point of every word of a grid,
# sixteenths at tt and eighths at ss and ff, 9.6 included
noise-words: check-corner build
	NOISE_WORDS="$$(awk -v step=$(if $(filter tt,$(CORNER)),0.0625,0.125) 'BEGIN { \
	    for (k = 0; 8 + k * step < 9.6 - 1e-9; k++) printf "%.4f ", 8 + k * step; print "9.6000" }')" \
	    signoff sim $(CONFIG) model --corner $(CORNER) --out $(BUILD)/noise-words/$(CORNER)

bench: check-corner check-block build
	signoff sim $(CONFIG) $(BLOCK) --corner $(CORNER)

# one bench at the four corner crossings, outside CI; make -j 2 runs two at a time
crossing_cold := --corner ss --at temp=-40 --at vdd=0.665
crossing_hot := --corner ff --at temp=125 --at vdd=0.665
crossing_low := --corner ss --at res_scale=0.8 --at cap_scale=0.8 --at temp=125 --at vdd=0.665
crossing_high := --corner ff --at res_scale=1.2 --at cap_scale=1.2 --at temp=-40 --at vdd=0.735

CROSSINGS := crossing-cold crossing-hot crossing-low crossing-high

.PHONY: $(CROSSINGS)
crossings: $(CROSSINGS)

$(CROSSINGS): crossing-%: check-block build
	signoff sim $(CONFIG) $(BLOCK) $(crossing_$*) -j 1 --out $(BUILD)/crossings/$(BLOCK)/$*

# the model bench at one crossing into build/crossings/model/NAME with its run record, then the
# logic bench's set for that crossing from the fitted parameters (make crossing-set-cold), outside
# CI. A row that the crossing misses leaves signoff sim failing, so the script judges the run. The
# run record leaves out the four sets themselves, which the model bench does not read.
set_cold := slow_cold
set_hot := fast_hot
set_low := ss_passives_low
set_high := ff_passives_high
CROSSING_SETS := crossing-set-cold crossing-set-hot crossing-set-low crossing-set-high
crossing_model = env -u EVENT -u NOISE_WORDS NFRAC=8.825 signoff sim $(CONFIG) model $(crossing_$(1)) -j 1 \
    --out $(BUILD)/crossings/model/$(1)

.PHONY: crossing-sets $(CROSSING_SETS)
crossing-sets: $(CROSSING_SETS)

$(CROSSING_SETS): crossing-set-%: build
	rm -rf $(BUILD)/crossings/model/$*
	mkdir -p $(BUILD)/crossings/model
	printf 'command = %s\ncommit = %s%s\ndate = %s\n' '$(strip $(call crossing_model,$*))' \
	    "$$(git rev-parse --short HEAD)" \
	    "$$(git status --porcelain --untracked-files=no -- . ':!tests/cases/tonra_*.params' | grep -q . && echo ' with local changes')" \
	    "$$(date -u +%Y-%m-%d)" > $(BUILD)/crossings/model/$*.run
	-$(call crossing_model,$*) > $(BUILD)/crossings/model/$*.log 2>&1
	mv $(BUILD)/crossings/model/$*.run $(BUILD)/crossings/model/$*/run.txt
	sh scripts/crossing_params.sh $(BUILD)/crossings/model/$* $(set_$*) > $(BUILD)/crossings/model/$*.params
	mv $(BUILD)/crossings/model/$*.params tests/cases/tonra_$(set_$*).params

# the spur bench's cross-check on the whole analog top, outside CI
spur-cross: check-corner build
	SPUR_MODE=cross signoff sim $(CONFIG) spur --corner $(CORNER) --out $(BUILD)/spur-cross/$(CORNER)

# every analog block's supply power in the loop bench's ten-cycle run at tt, outside CI
power-blocks: check-nfrac build
	POWER_BLOCKS=1 NFRAC=$(NFRAC) signoff sim $(CONFIG) loop --corner tt --out $(BUILD)/power-blocks

# the datasheet's rows from a whole run's values.csv, which SHEET_RUN must name (command, commit),
# and the area of every analog block from its schematic. SHEET_RUN reaches the shell through the
# environment, so that quotes or backticks in it are never run as commands.
export SHEET_RUN
datasheet:
	@[ -n "$$SHEET_RUN" ] || { echo "error: SHEET_RUN must name the run of $(STATED)" >&2; exit 2; }
	python3 scripts/datasheet.py --values $(STATED) --run "$$SHEET_RUN" --wire-loads doc/wire-loads.md \
	    --sheet doc/datasheet.md
	python3 scripts/area.py --config $(CONFIG) --sheet doc/datasheet.md

# every bench at twice the stated wire loads, the PD-PI and spur benches first; then the table
# of doc/wire-loads.md against a full run at the stated loads (make test, or STATED=its values.csv).
# The runs' names reach the shell through the environment, as SHEET_RUN does.
export STATED_RUN DOUBLED_RUN
wires: build
	signoff sim $(CONFIG) pdpi spur --at wire_scale=2 -j $(JOBS) --out $(BUILD)/wires/first
	signoff sim $(CONFIG) loop model vco div driver --at wire_scale=2 -j $(JOBS) --out $(BUILD)/wires/rest
	python3 scripts/wire_loads.py --stated $(STATED) \
	    --stated-run "$$STATED_RUN" --doubled $(BUILD)/wires/first/spec/values.csv \
	    $(BUILD)/wires/rest/spec/values.csv --doubled-run "$$DOUBLED_RUN" > $(BUILD)/wires/table.md

# the logic through the stock OpenROAD flow into FLOW_RUN
flow:
	NUM_CORES=$(FLOW_CORES) sh flow/flow.sh $(FLOW_RUN)

# the datasheet's plots: the model bench at every corner (band scans, phase noise) and the loop
# bench at tt, each into its own folder of build/plots with a run record beside it, and the flow
# into FLOW_RUN, then the scripts into doc/plots. make -j 4 plots runs the four benches side by
# side, about 50 CPU minutes in all, of which the loop bench takes 17, and the flow about 30 more.
PLOTS ?= doc/plots
PLOT_NFRAC := 8.825
PLOT_RUNS := plot-model-tt plot-model-ss plot-model-ff plot-loop-tt
# matplotlib comes from the Debian package, so the scripts run under Debian's python3
PLOT_PYTHON ?= /usr/bin/python3

plot_model = env -u EVENT -u NOISE_WORDS NFRAC=$(PLOT_NFRAC) signoff sim $(CONFIG) model --corner $(1) -j 1 \
    --out $(BUILD)/plots/model-$(1)
plot_loop = NFRAC=$(PLOT_NFRAC) signoff sim $(CONFIG) loop --corner tt -j 1 --out $(BUILD)/plots/loop-tt

# record NAME CORNER COMMAND: the run record of build/plots/NAME, taken before the run and moved
# into its folder after it
define record
	mkdir -p $(BUILD)/plots
	printf 'command = %s\ncorner = %s\nnfrac = %s\ncommit = %s%s\ndate = %s\n' '$(strip $(3))' $(2) $(PLOT_NFRAC) \
	    "$$(git rev-parse --short HEAD)" "$$(git status --porcelain --untracked-files=no | grep -q . && echo ' with local changes')" \
	    "$$(date -u +%Y-%m-%d)" > $(BUILD)/plots/$(1).run
endef

.PHONY: $(PLOT_RUNS)
plots: $(PLOT_RUNS) flow
	$(MAKE) plot-figures

plot-model-tt plot-model-ss plot-model-ff: plot-model-%: build
	rm -rf $(BUILD)/plots/model-$*
	$(call record,model-$*,$*,$(call plot_model,$*))
	$(call plot_model,$*) > $(BUILD)/plots/model-$*.log
	mv $(BUILD)/plots/model-$*.run $(BUILD)/plots/model-$*/run.txt

plot-loop-tt: build
	rm -rf $(BUILD)/plots/loop-tt
	$(call record,loop-tt,tt,$(plot_loop))
	$(plot_loop) > $(BUILD)/plots/loop-tt.log
	mv $(BUILD)/plots/loop-tt.run $(BUILD)/plots/loop-tt/run.txt

# the scripts alone, on the runs already in build/plots
plot-figures: plot-layout
	$(PLOT_PYTHON) scripts/plot_tuning.py $(BUILD)/plots/model-tt $(BUILD)/plots/model-ss $(BUILD)/plots/model-ff \
	    --image $(PLOTS)/tuning.png --text $(PLOTS)/tuning.txt
	$(PLOT_PYTHON) scripts/plot_lock.py $(BUILD)/plots/loop-tt --out $(PLOTS)
	$(PLOT_PYTHON) scripts/plot_phase_noise.py $(BUILD)/plots/model-tt/spec/model/tt/phase_noise.txt \
	    $(PLOTS)/phase_noise.png --run $(BUILD)/plots/model-tt --text $(PLOTS)/phase_noise.txt

# the logic's routed layout, from the flow run in FLOW_RUN (make flow first)
plot-layout:
	$(PYTHON_EXE) flow/layout_png.py $(FLOW_RUN) $(PLOTS)/logic_layout.png

ctest: build
	ctest --test-dir $(BUILD) --output-on-failure

test: ctest
	signoff run $(CONFIG)
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
