PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

LAYOUT_HELPERS := layout/layers.py layout/transistors.py layout/capacitors.py
LAYOUT := $(patsubst layout/%.py,build/gds/%.gds,$(wildcard layout/sieve_*.py))
LAYOUT_PLOTS := $(patsubst build/gds/%.gds,doc/plots/%_layout.png,$(LAYOUT))

all: tables rtl layout

tables:
	$(MAKE) -C sizing

rtl:
	$(MAKE) -C rtl

layout: $(LAYOUT)

build/gds/%.gds: layout/%.py $(LAYOUT_HELPERS)
	$(PYTHON) $< $@

# the clock generator's and the bias network's scripts take their devices and nets from the schematics
build/gds/sieve_clockgen.gds: cells/sieve_clockgen.spice
build/gds/sieve_bias.gds: cells/sieve_bias.spice

plots: $(LAYOUT_PLOTS)
	signoff sim signoff/iron_sieve.toml hd3 --corner tt --out build/plots/hd3
	signoff sim signoff/iron_sieve.toml ota_loop --corner tt --out build/plots/ota_loop
	$(PYTHON) model/plots.py build/plots/hd3/spec/hd3/tt/command.log build/plots/ota_loop/spec/ota_loop/tt doc/plots
	signoff sim signoff/iron_sieve.toml tone_generator --corner tt --out build/plots/tone_generator
	$(PYTHON) model/tone_plot.py build/plots/tone_generator/spec/tone_generator/tt 1.8 doc/plots/tone_generator.png

doc/plots/%_layout.png: build/gds/%.gds layout/plot.py
	$(PYTHON) layout/plot.py --cell $* $< $@

crossings: all
	$(PYTHON) crossings/run.py

# the tone string's unit count and netlist, cells/sieve_tone_string.spice
tone_string:
	$(PYTHON) sizing/tone_string.py

zero_mismatch: all
	$(PYTHON) model/zero_mismatch.py

flow:
	$(PYTHON) flow/run.py

tone: all
	signoff sim signoff/iron_sieve.toml tone --corner tt

# a tone above the input range on the extracted core, which must set the overload flags
overload_09: all
	signoff sim overload/overload.toml overload_09 --corner tt --out build/overload_09

# the long decks with and without the transient settings, at every corner they run (CORNERS=tt for one)
numerics: all
	$(PYTHON) numerics/run.py --jobs $(or $(JOBS),4) $(if $(CORNERS),--corners $(CORNERS))

# each bench's own CPU time from the last whole run of the single configuration
bench_times:
	$(PYTHON) numerics/bench_times.py build/signoff/iron_sieve

test: all
	$(PYTHON) -m pytest -q tests

# every configuration runs, so one that fails can't hide the verdict of the others
check: test
	@failed=""; \
	for config in $(SIGNOFF_CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || failed="$$failed $$config"; \
	done; \
	if [ -n "$$failed" ]; then echo "signoff failed on:$$failed"; exit 1; fi

clean:
	rm -rf build

.PHONY: all tables rtl layout plots crossings tone_string zero_mismatch flow tone overload_09 numerics bench_times test check clean
