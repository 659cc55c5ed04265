Elmtick tcxo_smoke bench
* ----------------------------------------------------------------------------
* tcxo_smoke.sp    Whole circuit with the crystal, 8 modulator clocks
* ----------------------------------------------------------------------------

* The first guesses are the running circuit's own steady states, so one
* trial checks them and gives the start residual.
.param clocks       = 8
.param start_trials = 1

.include $ROOT/benches/include/tcxo_whole.spice
