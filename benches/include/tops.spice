* the analyzer tops and the modulator they hold, parents of the listed leaves
.include $ROOT/cells/sieve_analyzer.spice
.include $ROOT/cells/sieve_analyzer_dual.spice
.include $ROOT/cells/sieve_modulator.spice
