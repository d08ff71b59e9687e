# Build, tests and the main job. The stand-ins and the lock are never remade here.
BUILD := build/cmake
WIRCO := $(BUILD)/bin/wirco
JOBS ?= 2
MEASURED ?= tests/cases/standin/outside.csv
SAMPLES ?= tests/cases/standin/samples.csv
POINT ?= outside
FINDINGS_SAMPLE ?= doc/findings_sample.md
CELLS := sky130_fd_sc_hd__nand2_4 sky130_fd_sc_hd__inv_4
EXTRACTED := $(patsubst %,build/extracted/%.spice,$(CELLS))

.PHONY: all wirco test sweep surface calibrate findings-sample standin study standin-nominal extract stage-estimate signoff clean

all: wirco

$(BUILD)/Makefile: CMakeLists.txt
	cmake -S . -B $(BUILD) -DCMAKE_BUILD_TYPE=RelWithDebInfo

wirco: $(BUILD)/Makefile
	cmake --build $(BUILD) -j $(JOBS)

extract: $(EXTRACTED)

$(EXTRACTED):
	signoff extract signoff/wirco.toml $(CELLS)

test: wirco extract
	cd $(BUILD) && ctest --output-on-failure -j $(JOBS)

sweep: wirco extract
	$(WIRCO) sweep

surface: wirco extract
	$(WIRCO) surface

calibrate: wirco extract
	$(WIRCO) calibrate --measured $(MEASURED) $(if $(SAMPLES),--samples $(SAMPLES) --point $(POINT)) \
	  $(if $(SCRIBE_C),--scribe-c $(SCRIBE_C)) $(if $(SCRIBE_R),--scribe-r $(SCRIBE_R))

# Rewrites doc/findings_sample.md, which is committed, from the main job's findings on the default inputs.
findings-sample: calibrate
	{ echo 'Written by `make findings-sample` from the findings.md of the main job (`make calibrate`), and not edited.'; \
	  echo; cat build/wirco/findings.md; } > $(FINDINGS_SAMPLE)

# Rewrites tests/cases/standin/samples.csv, outside.csv and inside.csv, which are committed.
standin: wirco extract
	$(WIRCO) standin

# Rewrites doc/oscillator_study.md, which is committed, from the committed stand-ins.
study: wirco extract
	$(WIRCO) study

# Rewrites tests/cases/standin/*_nominal.csv, which are committed.
standin-nominal: wirco extract
	$(WIRCO) standin-nominal

# Rewrites decks/stage_estimate.toml, which is committed.
stage-estimate: extract
	decks/stage_probe.sh

signoff: calibrate
	signoff run signoff/wirco.toml

clean:
	rm -rf $(BUILD) build/wirco
