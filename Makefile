# Ranzel build, tests and benches

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/ranzel.toml
comma := ,
space := $(subst ,, )

.PHONY: all deps channel test lane lane-short slew-off corners blocks crossed wireloads wireload-leg ci-record synth arrivals flow flow-plot tables signoff clean

all: channel

deps: build/deps.stamp

build/deps.stamp:
	mkdir -p build
	$(PYTHON) -m pip install --quiet numpy scipy scikit-rf matplotlib pytest
	touch $@

channel: build/channel/long.sp build/channel/short.sp

build/channel/long.sp build/channel/short.sp: build/deps.stamp $(wildcard channel/*.py)
	$(PYTHON) -m channel.build

test: channel
	$(PYTHON) -m pytest -q tests

# Long-channel lane at the typical corner, with its eye plot
lane: channel
	$(SIGNOFF) sim $(CONFIG) lane_long --corner tt
	cp build/signoff/ranzel.sim.lane_long/spec/lane_long/tt/eye.png doc/img/eye_long_tt.png

lane-short: channel
	$(SIGNOFF) sim $(CONFIG) lane_short --corner tt

# Step response and model pad eye of the termination-off mode at every slew code, at tt
slew-off: channel
	mkdir -p runs
	$(SIGNOFF) sim $(CONFIG) slew_off --corner tt --out build/signoff/slew-off > build/slew_off.log 2>&1 \
	  || { cat build/slew_off.log; exit 1; }
	{ echo "# Printed by bench slew_off (make slew-off) at tt, from its command.log; schematic step runs, model pad eye over 200 PRBS7 bits"; \
	  grep -E "^[a-z_0-9]+ = " build/signoff/slew-off/spec/slew_off/tt/command.log; } > runs/slew_off.txt
	cat runs/slew_off.txt

# Lane and block benches at every corner, recorded in runs/ whether they pass or not
EVERY_CORNER := tt,ss_hot,ss_cold,ff_cold,ff_hot
JOBS ?= 5

corners: channel
	mkdir -p runs
	-$(SIGNOFF) sim $(CONFIG) lane_long --corner $(EVERY_CORNER) -j $(JOBS) --out build/signoff/corners > runs/lane_long.txt 2>&1
	cat runs/lane_long.txt

# Block benches of the transmitter and capture path, one run folder a bench
BLOCK_BENCHES := driver driver_cm capture clocking
BLOCK_JOBS ?= 2

blocks: channel
	mkdir -p runs
	rm -f runs/blocks.txt
	-for bench in $(BLOCK_BENCHES); do \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner $(EVERY_CORNER) -j $(BLOCK_JOBS) \
	    --out build/signoff/blocks-$$bench >> runs/blocks.txt 2>&1; \
	done
	-$(SIGNOFF) sim $(CONFIG) mismatch --corner tt,ss_hot,ss_cold -j 2 --out build/signoff/mismatch > runs/mismatch.txt 2>&1
	cat runs/blocks.txt runs/mismatch.txt

# Each block's shortest bench at four crossings of supply, temperature and passives, outside CI
CROSSINGS := ss_cold_high_supply,ff_hot_low_supply,ss_hot_fast_passives,ff_cold_slow_passives
CROSSED_BENCHES := driver driver_cm rxfe capture clocking deskew

crossed: channel
	mkdir -p runs
	rm -f runs/crossed.txt
	-for bench in $(CROSSED_BENCHES); do \
	  $(SIGNOFF) sim benches/crossed.toml $$bench --corner $(CROSSINGS) -j $(BLOCK_JOBS) \
	    --out build/signoff/crossed-$$bench >> runs/crossed.txt 2>&1; \
	done
	cat runs/crossed.txt

# Every transistor row's bench at the first estimate of the wire loads and at twice it, and the
# eye, energy and step benches at one and a half times it at tt and ss_hot, outside CI. Each leg
# runs its benches at the corners that their rows name, and writes runs/wireload_FACTOR[_PART].txt.
WIRELOAD_BENCHES := lane_long lane_short lane_short_off model model_short deskew mismatch driver driver_cm capture clocking offset rxfe
WIRELOAD_JOBS ?= 8

wireloads: channel
	$(MAKE) wireload-leg FACTOR=1
	$(MAKE) wireload-leg FACTOR=2
	$(MAKE) wireload-leg FACTOR=1.5 BENCHES="lane_long deskew" CORNERS=tt,ss_hot
	$(MAKE) wireload-report

FACTOR ?= 2
BENCHES ?= $(WIRELOAD_BENCHES)
PART ?=
wireload-leg: channel
	mkdir -p runs
	-$(SIGNOFF) sim $(CONFIG) $(BENCHES) -D wireload=$(FACTOR) $(if $(CORNERS),--corner $(CORNERS)) \
	  -j $(WIRELOAD_JOBS) --out build/signoff/wireload-$(FACTOR)$(PART) > runs/wireload_$(FACTOR)$(PART).txt 2>&1
	cat runs/wireload_$(FACTOR)$(PART).txt

# Margin report of the legs in runs/, written to doc/wire_loads.rst with its plot, failing on any missing figure
wireload-report:
	$(PYTHON) -m ranzel.wireloads runs/wireload_*.txt

# Logic synthesis for ASAP7 at the slow corner; fails on any latch or error
LIBERTY := $(FLOW_HOME)/platforms/asap7/lib/NLDM
SYNTH_LIBERTY := seq:SEQ_RVT_SS_nldm_220123.lib simple:SIMPLE_RVT_SS_nldm_211120.lib.gz \
  invbuf:INVBUF_RVT_SS_nldm_220122.lib.gz ao:AO_RVT_SS_nldm_211120.lib.gz oa:OA_RVT_SS_nldm_211120.lib.gz

# Figures of a whole .ci/run, from its clean clone's run folder and its printed output
# (make ci-record CLONE=... LOG=... COMMIT=... NOTE="...")
ci-record:
	test -n "$(CLONE)" -a -n "$(LOG)" -a -n "$(COMMIT)" -a -f "$(LOG)"
	test -n "$$(ls $(CLONE)/build/signoff/ranzel/spec/*/*/command.log)"
	mkdir -p runs
	{ echo "# Figures of the .ci/run of commit $(COMMIT), written by make ci-record from each bench's command.log under build/signoff/ranzel/spec of its clean clone; schematic, flow routed on the kit's Liberty. $(NOTE)"; \
	  echo "# Its verdict lines as .ci/run printed them:"; \
	  grep -E "^[0-9]+ passed|^(PASS|FAIL|OPEN|ERROR) |^SIGNOFF|^ci: .*CPU minutes" $(LOG) | sed 's/^/#   /'; \
	  for log in $(CLONE)/build/signoff/ranzel/spec/*/*/command.log; do \
	    corner=$$(basename $$(dirname $$log)); bench=$$(basename $$(dirname $$(dirname $$log))); \
	    echo "$$bench $$corner: $$(grep -E '^[a-z_0-9]+ = ' $$log | sed 's/ = /=/' | paste -sd, - | sed 's/,/, /g')"; \
	  done; } > runs/ci-$(COMMIT).txt
	head -12 runs/ci-$(COMMIT).txt

synth: build/synth/ranzel_logic.v

build/synth/ranzel_logic.v: $(wildcard rtl/*.sv) rtl/synth.ys
	@test -n "$(FLOW_HOME)" || { echo "synth: FLOW_HOME is not set"; exit 1; }
	mkdir -p build/synth/lib
	for entry in $(SYNTH_LIBERTY); do \
	  name=$${entry%%:*}; file=$(LIBERTY)/asap7sc7p5t_$${entry#*:}; \
	  case $$file in *.gz) gzip -dc $$file ;; *) cat $$file ;; esac > build/synth/lib/$$name.lib || exit 1; \
	done
	yosys -q -l build/synth/yosys.log -s rtl/synth.ys
	@grep -E "Number of cells|cells$$|Chip area" build/synth/stat.txt

# Logic through the kit's stock OpenROAD flow, from the RTL to a routed block, always from a clean folder
FLOW_WORK ?= build/flow
NUM_CORES ?= 4

flow:
	@test -n "$(FLOW_HOME)" || { echo "flow: FLOW_HOME is not set"; exit 1; }
	rm -rf $(FLOW_WORK)
	mkdir -p $(FLOW_WORK)
	$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(abspath $(FLOW_WORK)) \
	  NUM_CORES=$(NUM_CORES) finish

# Routed layout of the logic from the flow's final GDS, with the klayout module of the flow's Python
flow-plot:
	@test -n "$(PYTHON_EXE)" || { echo "flow-plot: PYTHON_EXE is not set"; exit 1; }
	$(PYTHON_EXE) flow/plot.py $(FLOW_WORK)/results/asap7/ranzel/base/6_final.gds

# Link model at three corners: its tables go to tests/cases/tables for the logic bench, and its plots to doc/img
TABLE_CORNERS := tt ss_hot ff_cold
TABLE_RUNS := build/signoff/tables/spec/model

tables: channel
	mkdir -p runs
	-$(SIGNOFF) sim $(CONFIG) model --corner $(subst $(space),$(comma),$(TABLE_CORNERS)) -j 2 \
	  --out build/signoff/tables > runs/model.txt 2>&1
	cat runs/model.txt
	for corner in $(TABLE_CORNERS); do \
	  test -f $(TABLE_RUNS)/$$corner/tables/eye.hex || { echo "tables: no tables at $$corner"; exit 1; }; \
	  mkdir -p tests/cases/tables/$$corner; \
	  cp $(TABLE_RUNS)/$$corner/tables/*.hex tests/cases/tables/$$corner/; \
	done
	cp $(TABLE_RUNS)/ss_hot/bathtub.png doc/img/bathtub_ss_hot.png
	cp $(TABLE_RUNS)/tt/training_trace.png doc/img/training_trace.png

# Input delays of d0..d7 against rdclk for the logic flow, from the capture bench at the slow and fast corners
ARRIVAL_JOBS ?= 4

arrivals: deps
	SIGNOFF=$(SIGNOFF) $(PYTHON) benches/arrivals.py --jobs $(ARRIVAL_JOBS)

signoff: channel
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
