Elmtick tcxo_smoke bench
* ----------------------------------------------------------------------------
* tcxo_smoke.sp    Whole circuit with the crystal, 8 modulator clocks
* ----------------------------------------------------------------------------

.param clocks       = 8
.param start_trials = 4

.include $ROOT/benches/include/tcxo_whole.spice
