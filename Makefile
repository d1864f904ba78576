# hammock-gain

CONFIG := signoff/hammock_gain.toml
BENCHES := gain ac noise power step trim search cm latch loop startup cal run
PYTHON ?= python3
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH
comma := ,
space := $(subst ,, )

.PHONY: all build typ test corners crossings model datasheet clean layout extract layout-png

all: build

# drawn blocks, each from its own layout script
DRAWN := hg_core hg_pair hg_trimdac hg_latch
GDS := $(DRAWN:%=build/gds/%.gds)
SIM_NETLISTS := $(DRAWN:%=build/extracted/%.sim.spice)
PICTURES := $(DRAWN:%=doc/%_layout.png)

build: build/hg_cal.vvp $(GDS) $(SIM_NETLISTS)

build/hg_cal.vvp: rtl/hg_cal.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

layout: $(GDS)

# A script that stops on one of its own checks must not leave the last GDS behind.
build/gds/%.gds: layout/%.py
	mkdir -p build/gds
	rm -f $@
	klayout -zz -r $<
	test -f $@

# Magic's extraction through the block's own configuration, then the netlist that the whole
# circuit simulates, without the devices tied to one net
build/extracted/%.spice: build/gds/%.gds circuit/%.spice signoff/%.toml
	signoff extract signoff/$*.toml $*

build/extracted/%.sim.spice: build/extracted/%.spice tools/sim_netlist.py
	$(PYTHON) tools/sim_netlist.py $< $@

.SECONDARY: $(DRAWN:%=build/extracted/%.spice)

# each drawn block's own bench on its extraction, at each corner
OWN_BENCH_hg_core := ac
OWN_BENCH_hg_pair := noise
OWN_BENCH_hg_trimdac := trim
OWN_BENCH_hg_latch := latch

extract: $(SIM_NETLISTS)
	$(foreach block,$(DRAWN),$(foreach corner,$(subst $(comma),$(space),$(CORNERS)),\
	  signoff sim signoff/$(block).toml $(OWN_BENCH_$(block)) --corner $(corner) &&)) true

layout-png: $(PICTURES)

doc/%_layout.png: build/gds/%.gds layout/picture.py
	klayout -zz -rd cell=$* -r layout/picture.py

# every bench at typical, whole run included
typ: build
	@for bench in $(BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner typ --samples 0 || exit 1; \
	done

# every bench at the four corners, then the mismatch rows at typical; doc/corners.md
CORES ?= 2
CORNERS := typ,ss_cold,ss_hot,ff_cold
SAMPLED := gain search trim latch cm

corners: build
	@mkdir -p build/corners
	@date +%s > build/corners/started
	signoff sim $(CONFIG) $(BENCHES) --corner $(CORNERS) --samples 0 -j $(CORES) \
	  --out build/corners/nominal > build/corners/nominal.log 2>&1; echo $$? > build/corners/nominal.status
	signoff sim $(CONFIG) $(SAMPLED) --corner typ -j $(CORES) \
	  --out build/corners/mismatch > build/corners/mismatch.log 2>&1; echo $$? > build/corners/mismatch.status
	@date +%s > build/corners/ended
	$(PYTHON) tools/results_table.py --config $(CONFIG) --target "make corners" \
	  --title "Results over the corners" --corners $(CORNERS) \
	  --benches $(subst $(space),$(comma),$(BENCHES)) \
	  --started build/corners/started --ended build/corners/ended \
	  --run "build/corners/nominal|build/corners/nominal.log|build/corners/nominal.status|signoff sim $(CONFIG) $(BENCHES) --corner $(CORNERS) --samples 0 -j $(CORES)" \
	  --run "build/corners/mismatch|build/corners/mismatch.log|build/corners/mismatch.status|signoff sim $(CONFIG) $(SAMPLED) --corner typ -j $(CORES)" \
	  --out doc/corners.md

# each block's shortest bench at the crossings, and full scale at code 0; doc/crossings.md
CROSSINGS_CONFIG := signoff/crossings/crossings.toml
CROSSINGS := ss_cold_bcs,ff_hot_low_wcs,ff_cold_wcs,ss_hot_high_bcs
CROSSING_BENCHES := gain ac step loop startup latch trim cal
CROSSINGS_INTRO := Each block's shortest bench runs once at the crossings (hg_pair and hg_core: gain, ac; \
  hg_select: step; hg_cmfb: loop, startup; hg_latch: latch; hg_trimdac: trim; hg_cal with every block: cal). \
  The fullscale bench sweeps code 0 to 75 mV on each gate at ss_cold and ss_hot.

crossings: build
	@mkdir -p build/crossings
	@date +%s > build/crossings/started
	signoff sim $(CROSSINGS_CONFIG) $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 -j $(CORES) \
	  --out build/crossings/blocks > build/crossings/blocks.log 2>&1; echo $$? > build/crossings/blocks.status
	signoff sim $(CROSSINGS_CONFIG) fullscale --corner ss_cold,ss_hot -j $(CORES) \
	  --out build/crossings/fullscale > build/crossings/fullscale.log 2>&1; echo $$? > build/crossings/fullscale.status
	@date +%s > build/crossings/ended
	$(PYTHON) tools/results_table.py --config $(CROSSINGS_CONFIG) --target "make crossings" \
	  --title "Results at the crossings" --intro "$(CROSSINGS_INTRO)" --corners $(CROSSINGS) \
	  --benches $(subst $(space),$(comma),$(CROSSING_BENCHES)),fullscale \
	  --bench-corners fullscale=ss_cold,ss_hot \
	  --started build/crossings/started --ended build/crossings/ended \
	  --run "build/crossings/blocks|build/crossings/blocks.log|build/crossings/blocks.status|signoff sim $(CROSSINGS_CONFIG) $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 -j $(CORES)" \
	  --run "build/crossings/fullscale|build/crossings/fullscale.log|build/crossings/fullscale.status|signoff sim $(CROSSINGS_CONFIG) fullscale --corner ss_cold,ss_hot -j $(CORES)" \
	  --out doc/crossings.md

# the model bench at the four corners beside the ac and noise benches, and the gain and trim
# benches' mismatch samples at typical; build/model/CORNER.json and doc/model.md
MODEL_BENCHES := model ac noise
MODEL_SAMPLED := gain trim

model: build
	@mkdir -p build/model
	signoff sim $(CONFIG) $(MODEL_BENCHES) --corner $(CORNERS) --samples 0 -j $(CORES) \
	  --out build/model/nominal > build/model/nominal.log 2>&1; echo $$? > build/model/nominal.status
	signoff sim $(CONFIG) $(MODEL_SAMPLED) --corner typ -j $(CORES) \
	  --out build/model/mismatch > build/model/mismatch.log 2>&1; echo $$? > build/model/mismatch.status
	$(PYTHON) tools/model_table.py --corners $(CORNERS) --collect build/model \
	  --nominal "build/model/nominal|build/model/nominal.log|build/model/nominal.status|signoff sim $(CONFIG) $(MODEL_BENCHES) --corner $(CORNERS) --samples 0" \
	  --mismatch "build/model/mismatch|build/model/mismatch.log|build/model/mismatch.status|signoff sim $(CONFIG) $(MODEL_SAMPLED) --corner typ" \
	  --out doc/model.md

# the datasheet's curves, then doc/datasheet.md from the latest sign-off run and the model
DATASHEET_CONFIG := signoff/datasheet/datasheet.toml
DATASHEET_CURVES := signoff sim $(DATASHEET_CONFIG) curves --corner $(CORNERS) --samples 0 -j $(CORES) \
  --out build/datasheet/curves
DATASHEET_CAL := signoff sim $(DATASHEET_CONFIG) cal --corner typ --samples 0 --out build/datasheet/cal
DATASHEET_LATCHNOISE := signoff sim $(DATASHEET_CONFIG) latchnoise --corner $(CORNERS) --samples 0 -j $(CORES) \
  --out build/datasheet/latchnoise

datasheet: build
	@for corner in $(subst $(comma),$(space),$(CORNERS)); do \
	  test -f build/model/$$corner.json || \
	    { echo "datasheet: build/model/$$corner.json is missing, run make model first" >&2; exit 1; }; \
	done
	@test -f build/signoff/hammock_gain/report.json || \
	  { echo "datasheet: no report in build/signoff/hammock_gain, run signoff run $(CONFIG) first" >&2; exit 1; }
	$(DATASHEET_CURVES)
	$(DATASHEET_CAL)
	$(DATASHEET_LATCHNOISE)
	$(PYTHON) tools/datasheet.py --curves-command "$(DATASHEET_CURVES)" --cal-command "$(DATASHEET_CAL)" \
	  --latchnoise-command "$(DATASHEET_LATCHNOISE)"

# What CI runs. The configurations are signed off side by side. The whole circuit's takes the
# longest, so the block configurations run at a lower priority (nice 10) and take the cores that
# it leaves idle, mostly while its planted faults run.
test: build
	$(PYTHON) -m pytest -q tests
	@mkdir -p build/test
	@pids=""; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  name=$$(basename $$config .toml); \
	  if [ "$$config" = "$(CONFIG)" ]; then priority=""; else priority="nice -n 10"; fi; \
	  $$priority signoff run $$config > build/test/$$name.log 2>&1 & pids="$$pids $$!:$$name"; \
	done; \
	status=0; for entry in $$pids; do \
	  wait $${entry%%:*} || status=1; \
	  cat build/test/$${entry#*:}.log; \
	done; \
	echo "pending (signoff/pending):"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
