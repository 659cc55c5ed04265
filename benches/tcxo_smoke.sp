Elmtick tcxo_smoke bench
* ----------------------------------------------------------------------------
* tcxo_smoke.sp    Whole circuit with the crystal, 8 modulator clocks
* ----------------------------------------------------------------------------

* The first guesses are this circuit's own steady states, so a second
* trial already lands within the scatter of the growth fit.
.param clocks       = 8
.param start_trials = 2

.include $ROOT/benches/include/tcxo_whole.spice
