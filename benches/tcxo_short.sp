Elmtick tcxo_short bench
* ----------------------------------------------------------------------------
* tcxo_short.sp    Whole circuit with the crystal, 128 modulator clocks
* ----------------------------------------------------------------------------

.param clocks       = 128
.param start_trials = 4

.include $ROOT/benches/include/tcxo_whole.spice
