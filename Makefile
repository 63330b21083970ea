# Ranzel build, tests and benches

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/ranzel.toml

.PHONY: all deps channel test lane lane-short corners blocks signoff clean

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

# Lane and block benches at every corner, recorded in runs/ whether they pass or not
EVERY_CORNER := tt,ss_hot,ss_cold,ff_cold,ff_hot
JOBS ?= 5

corners: channel
	mkdir -p runs
	-$(SIGNOFF) sim $(CONFIG) lane_long --corner $(EVERY_CORNER) -j $(JOBS) --out build/signoff/corners > runs/lane_long.txt 2>&1
	cat runs/lane_long.txt

blocks: channel
	mkdir -p runs
	-$(SIGNOFF) sim $(CONFIG) driver driver_cm deskew rxfe capture clocking --corner $(EVERY_CORNER) -j $(JOBS) \
	  --out build/signoff/blocks > runs/blocks.txt 2>&1
	-$(SIGNOFF) sim $(CONFIG) deskew_mismatch --corner tt,ss_cold -j 2 --out build/signoff/mismatch > runs/mismatch.txt 2>&1
	cat runs/blocks.txt runs/mismatch.txt

signoff: channel
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
