Elmtick tcxo_long bench
* ----------------------------------------------------------------------------
* tcxo_long.sp    Whole circuit with the crystal, 256 modulator clocks
* ----------------------------------------------------------------------------

.param clocks       = 256
.param start_trials = 4

.include $ROOT/benches/include/tcxo_whole.spice
