# hammock-gain

CONFIG := signoff/hammock_gain.toml
BENCHES := gain ac noise power step trim search loop startup cal run
CORNERS := typ ss_cold ss_hot ff_cold
PYTHON ?= python3
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

.PHONY: all build typ test clean layout extract layout-png

all: build

build: build/hg_cal.vvp build/gds/hg_core.gds

build/hg_cal.vvp: rtl/hg_cal.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

layout: build/gds/hg_core.gds

build/gds/hg_core.gds: layout/hg_core.py
	mkdir -p build/gds
	klayout -zz -r layout/hg_core.py

# the drawn core's own ac bench on its extraction, at each corner
extract: build/gds/hg_core.gds
	signoff extract signoff/hg_core.toml hg_core
	@for corner in $(CORNERS); do \
	  signoff sim signoff/hg_core.toml ac --corner $$corner || exit 1; \
	done

layout-png: doc/hg_core_layout.png

doc/hg_core_layout.png: build/gds/hg_core.gds layout/picture.py
	klayout -zz -r layout/picture.py

# every bench at typical, whole run included
typ: build
	@for bench in $(BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner typ --samples 0 || exit 1; \
	done

# what CI runs
test: build
	$(PYTHON) -m pytest -q tests
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done
	@echo "pending (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
