IVERILOG ?= iverilog
PYTHON ?= python3
TIMED := $(PYTHON) ../numerics/timed.py
OUT := ../build/rtl
TABLE := $(OUT)/sequencer_table.txt

all: $(OUT)/sieve_cosim.vvp

$(OUT)/sieve_cosim.vvp: sieve_sequencer.sv sieve_cosim.sv
	mkdir -p $(OUT)
	$(IVERILOG) -g2012 -o $@ sieve_sequencer.sv sieve_cosim.sv

clean:
	rm -rf $(OUT)

.PHONY: all clean

# signatures of the bench's cases from the Python model
table: $(TABLE)

$(TABLE): ../model/sequencer_table.py ../model/modulator.py ../model/signatures.py ../tests/cases/sequencer_cases.toml
	mkdir -p $(OUT)
	cd .. && $(PYTHON) model/sequencer_table.py tests/cases/sequencer_cases.toml build/rtl/sequencer_table.txt

bench: $(OUT)/tb_sieve_sequencer.vvp $(TABLE)
	$(TIMED) vvp -n $< +table=$(TABLE)

$(OUT)/tb_sieve_sequencer.vvp: sieve_sequencer.sv tb/tb_sieve_sequencer.sv
	mkdir -p $(OUT)
	$(IVERILOG) -g2012 -o $@ sieve_sequencer.sv tb/tb_sieve_sequencer.sv

reset: $(OUT)/tb_sieve_sequencer_reset.vvp
	$(TIMED) vvp -n $<

$(OUT)/tb_sieve_sequencer_reset.vvp: sieve_sequencer.sv tb/tb_sieve_sequencer_reset.sv
	mkdir -p $(OUT)
	$(IVERILOG) -g2012 -o $@ sieve_sequencer.sv tb/tb_sieve_sequencer_reset.sv

.PHONY: table bench reset

# the d_cosim wrapper's word timing and tone bits in each mode, loopback on and off
COSIM_RUNS := 0:1:2:1 1:1:2:0 2:1:2:1 1:4:4:1 2:0:2:0 0:3:4:0

cosim: $(OUT)/tb_sieve_cosim.vvp
	@for run in $(COSIM_RUNS); do \
		set -- $$(echo $$run | tr : ' '); \
		log=$(OUT)/cosim_$$1_$$2_$$3_$$4.log; \
		vvp -n $< +mode=$$1 +harmonic=$$2 +periods=$$3 +loopback=$$4 > $$log; \
		status=$$?; grep -v '^ok' $$log; [ $$status -eq 0 ] || exit 1; \
	done

$(OUT)/tb_sieve_cosim.vvp: sieve_sequencer.sv sieve_cosim.sv tb/tb_sieve_cosim.sv
	mkdir -p $(OUT)
	$(IVERILOG) -g2012 -o $@ sieve_sequencer.sv sieve_cosim.sv tb/tb_sieve_cosim.sv

.PHONY: cosim
