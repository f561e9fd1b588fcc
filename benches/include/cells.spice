* every block of the analyzer; signoff drops the listed leaves and supplies its own copies
.include $ROOT/benches/include/tops.spice
.include $ROOT/cells/sieve_core.spice
.include $ROOT/cells/sieve_chopper.spice
.include $ROOT/cells/sieve_dac.spice
.include $ROOT/cells/sieve_ota.spice
.include $ROOT/cells/sieve_bias.spice
.include $ROOT/cells/sieve_comparator.spice
.include $ROOT/cells/sieve_clockgen.spice
.include $ROOT/cells/sieve_tone.spice
.include $ROOT/cells/sieve_tone_string.spice
.include $ROOT/cells/sieve_tone_buffer.spice
