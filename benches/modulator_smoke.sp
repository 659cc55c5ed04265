Elmtick modulator smoke bench
* ----------------------------------------------------------------------------
* modulator_smoke.sp    Residue-corrected bit density over 32 clocks
* ----------------------------------------------------------------------------

.param mu     = 0.75
.param clocks = 32

.include $ROOT/benches/include/modulator_run.spice
