PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

all: tables rtl

tables:
	$(MAKE) -C sizing

rtl:
	$(MAKE) -C rtl

tone: all
	signoff sim signoff/iron_sieve.toml tone --corner tt

test: all
	$(PYTHON) -m pytest -q tests

check: test
	@for config in $(SIGNOFF_CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit $$?; \
	done

clean:
	rm -rf build

.PHONY: all tables rtl tone test check clean
