# Ranzel build, tests and benches

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/ranzel.toml
CORNERS := tt ss_hot ss_cold ff_cold ff_hot

.PHONY: all deps channel test lane lane-short corners blocks signoff clean

all: channel

deps:
	$(PYTHON) -m pip install --quiet numpy scipy scikit-rf matplotlib pytest

channel: build/channel/long.sp build/channel/short.sp

build/channel/long.sp build/channel/short.sp: $(wildcard channel/*.py)
	$(PYTHON) -m channel.build

test: channel
	$(PYTHON) -m pytest -q tests

# Long-channel lane at the typical corner, with its eye plot
lane: channel
	$(SIGNOFF) sim $(CONFIG) lane_long --corner tt
	cp build/signoff/ranzel.sim.lane_long/spec/lane_long/tt/eye.png doc/img/eye_long_tt.png

lane-short: channel
	$(SIGNOFF) sim $(CONFIG) lane_short --corner tt

# Every bench of the lane at every corner, recorded in runs/
corners: channel
	mkdir -p runs
	for corner in $(CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) lane_long --corner $$corner | tee runs/lane_long_$$corner.txt; \
	done

# Block benches at every corner, recorded in runs/
BLOCK_BENCHES := driver driver_cm deskew deskew_mismatch rxfe rxfe_offset capture clocking
blocks: channel
	mkdir -p runs
	for bench in $(BLOCK_BENCHES); do \
	  for corner in $(CORNERS); do \
	    $(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner > runs/$${bench}_$$corner.txt 2>&1 || true; \
	    tail -n 2 runs/$${bench}_$$corner.txt; \
	  done; \
	done

signoff: channel
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
