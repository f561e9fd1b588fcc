CORNERS := tt ss_hot ss_cold ff_cold
PYTHON ?= python3
OUT := ../build/sizing

all: $(foreach c,$(CORNERS),$(OUT)/$(c)/gmid.stamp $(OUT)/$(c)/delay.csv)

$(OUT)/%/gmid.stamp: gmid.py kit.py ../signoff/iron_sieve.limits.toml
	$(PYTHON) gmid.py --corner $*
	touch $@

$(OUT)/%/delay.csv: delay.py kit.py ../signoff/iron_sieve.limits.toml
	$(PYTHON) delay.py --corner $*

clean:
	rm -rf $(OUT)

.PHONY: all clean
