Elmtick modulator bench
* ----------------------------------------------------------------------------
* modulator.sp    Bit density over 256 clocks against its formula
* ----------------------------------------------------------------------------

.param mu     = 0.75
.param clocks = 256

.include $ROOT/benches/include/modulator_run.spice
