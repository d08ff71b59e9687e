# Build, tests and the main job. The stand-ins and the lock are never remade here.
BUILD := build/cmake
WIRCO := $(BUILD)/bin/wirco
# The cores this process may use, as nproc counts them
JOBS ?= $(shell nproc)
MEASURED ?= tests/cases/standin/outside.csv
SAMPLES ?= tests/cases/standin/samples.csv
POINT ?= outside
FINDINGS_SAMPLE ?= doc/findings_sample.md
KIT ?= kits/sky130hd.toml

.PHONY: all deps wirco tests test sweep surface calibrate findings-sample standin study standin-nominal extract stage-estimate signoff clean

all: wirco

# The Debian packages, from the one list that .ci/run installs too
deps:
	.ci/deps.sh

$(BUILD)/Makefile: CMakeLists.txt | deps
	cmake -S . -B $(BUILD) -DCMAKE_BUILD_TYPE=Release

wirco: deps $(BUILD)/Makefile
	cmake --build $(BUILD) --target wirco -j $(JOBS)

tests: deps $(BUILD)/Makefile
	cmake --build $(BUILD) -j $(JOBS)

# The cells come from the kit descriptor, and only those not yet in build/extracted are extracted.
extract: wirco
	@cells=$$($(WIRCO) --kit $(KIT) kit --cells) || exit 1; \
	missing=; for cell in $$cells; do [ -f build/extracted/$$cell.spice ] || missing="$$missing $$cell"; done; \
	if [ -n "$$missing" ]; then echo "signoff extract signoff/wirco.toml$$missing"; signoff extract signoff/wirco.toml $$missing; fi

test: tests extract
	cd $(BUILD) && ctest --output-on-failure -j $(JOBS)

sweep: wirco extract
	$(WIRCO) --kit $(KIT) sweep --jobs $(JOBS)

# The bench reads the main job's cache in build/wirco and writes only build/surface.
surface: calibrate
	$(WIRCO) --kit $(KIT) surface --jobs $(JOBS) --work build/surface

calibrate: wirco extract
	$(WIRCO) --kit $(KIT) calibrate --jobs $(JOBS) --measured $(MEASURED) $(if $(SAMPLES),--samples $(SAMPLES) --point $(POINT)) \
	  $(if $(SCRIBE_C),--scribe-c $(SCRIBE_C)) $(if $(SCRIBE_R),--scribe-r $(SCRIBE_R))

# Rewrites doc/findings_sample.md, which is committed, from the main job's findings on the default inputs.
findings-sample: calibrate
	{ echo 'Written by `make findings-sample` from the findings.md of the main job (`make calibrate`), and not edited.'; \
	  echo; cat build/wirco/findings.md; } > $(FINDINGS_SAMPLE)

# Rewrites tests/cases/standin/samples.csv, outside.csv and inside.csv, which are committed.
standin: wirco extract
	$(WIRCO) --kit $(KIT) standin --jobs $(JOBS)

# Rewrites doc/oscillator_study.md, which is committed, from the committed stand-ins.
study: wirco extract
	$(WIRCO) --kit $(KIT) study --jobs $(JOBS)

# Rewrites tests/cases/standin/*_nominal.csv, which are committed.
standin-nominal: wirco extract
	$(WIRCO) --kit $(KIT) standin-nominal --jobs $(JOBS)

# Rewrites decks/stage_estimate.toml, which is committed.
stage-estimate: extract
	decks/stage_probe.sh

signoff: calibrate
	signoff run signoff/wirco.toml

clean:
	rm -rf $(BUILD) build/wirco
