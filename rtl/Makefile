IVERILOG ?= iverilog
OUT := ../build/rtl

all: $(OUT)/sieve_cosim.vvp

$(OUT)/sieve_cosim.vvp: sieve_sequencer.sv sieve_cosim.sv
	mkdir -p $(OUT)
	$(IVERILOG) -g2012 -o $@ sieve_sequencer.sv sieve_cosim.sv

clean:
	rm -rf $(OUT)

.PHONY: all clean

bench: $(OUT)/tb_sieve_sequencer.vvp
	vvp -n $<

$(OUT)/tb_sieve_sequencer.vvp: sieve_sequencer.sv tb/tb_sieve_sequencer.sv
	mkdir -p $(OUT)
	$(IVERILOG) -g2012 -o $@ sieve_sequencer.sv tb/tb_sieve_sequencer.sv

reset: $(OUT)/tb_sieve_sequencer_reset.vvp
	vvp -n $<

$(OUT)/tb_sieve_sequencer_reset.vvp: sieve_sequencer.sv tb/tb_sieve_sequencer_reset.sv
	mkdir -p $(OUT)
	$(IVERILOG) -g2012 -o $@ sieve_sequencer.sv tb/tb_sieve_sequencer_reset.sv

.PHONY: bench reset
