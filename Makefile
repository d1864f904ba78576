# hammock-gain

CONFIG := signoff/hammock_gain.toml
BENCHES := gain ac noise power step trim search loop startup cal run
PYTHON ?= python3

.PHONY: all build typ test clean

all: build

build: build/hg_cal.vvp

build/hg_cal.vvp: rtl/hg_cal.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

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
