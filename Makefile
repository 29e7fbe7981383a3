CORNER ?= tt
NFRAC ?= 8.825
BLOCK ?= vco

CORNERS := tt ss ff
BLOCKS := vco div pdpi driver
CONFIG := signoff/tonra.toml
BUILD := build
JOBS ?= $(shell nproc)

.PHONY: all build check-corner check-nfrac check-block loop bench test ctest clean

all: build

build:
	cmake -S . -B $(BUILD) -DCMAKE_BUILD_TYPE=Release
	cmake --build $(BUILD) -j $(JOBS)
	iverilog -g2012 -o $(BUILD)/loop_logic.vvp benches/cosim/loop_logic.sv rtl/tonra_modulator.sv

check-corner:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	*) echo "error: CORNER=$(CORNER) is not one of: $(CORNERS)" >&2; exit 2 ;; esac

check-nfrac:
	@awk -v n="$(NFRAC)" 'BEGIN { if (n !~ /^[0-9]+(\.[0-9]+)?$$/ || n + 0 < 8.0 || n + 0 > 9.6) { \
	    print "error: NFRAC=" n " is not a number from 8.0 to 9.6" > "/dev/stderr"; exit 2 } }'

check-block:
	@case " $(BLOCKS) " in *" $(BLOCK) "*) ;; \
	*) echo "error: BLOCK=$(BLOCK) is not one of: $(BLOCKS)" >&2; exit 2 ;; esac

loop: check-corner check-nfrac build
	NFRAC=$(NFRAC) signoff sim $(CONFIG) loop --corner $(CORNER)

bench: check-corner check-block build
	signoff sim $(CONFIG) $(BLOCK) --corner $(CORNER)

ctest: build
	ctest --test-dir $(BUILD) --output-on-failure

test: ctest
	signoff run $(CONFIG)
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
