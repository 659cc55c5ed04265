# Elmtick long runs

## 1. Bench sets

The benches that take from tens of minutes to hours of CPU run outside CI, in the full and whole sets of `signoff/elmtick.toml`. Each long target refuses a working tree with uncommitted changes, so every run names its commit.

| Target | Set | Benches beyond the CI set |
|---|---|---|
| `make signoff-full` | full | modulator (256 clocks at mu 0.25, 0.5 and 0.75, and 20 mismatch samples at 0.75), tcxo_short, power |
| `make signoff-whole` | whole | the full set and tcxo_long, the release run |

Runs of single benches with `signoff sim` while designing are design runs. They carry no verdict and are listed in section 3. Every figure below is from the schematic.

## 2. Full and whole runs

No full or whole run has been made yet. The modulator, tcxo_short and power benches have not yet run to their end at every corner, so a full run would end in SIGNOFF FAIL on those rows before it could say more than the design runs below.

## 3. Design runs

The runs below were made on 2026-12-20 and 2026-12-21 with `signoff sim` on the stated commit, or with ngspice on a copy of the deck that `signoff sim` composed, which the table says. Each ran on one thread at tt unless the table names another corner. Figures are those the bench printed. CPU is that of the ngspice process.

The 256-clock modulator runs are listed first.

| Commit | Deck | mu | Outcome | density / formula / error | CPU |
|---|---|---|---|---|---|
| cc2fde9 | as committed | 0.5 | stopped at 4.58 ms with 'timestep too small', 140 ns after a comparator clock edge | none | about 1 min |
| cc2fde9 | as committed | 0.25, 0.75 | ended by hand at about 1 min to restart with a tighter charge tolerance | none | |
| 1014805 | as committed, chgtol 1e-16 | 0.75 | stopped at 28.05 ms, at a PH1 and comparator clock edge | none | not recorded |
| 1014805 | as committed, chgtol 1e-16 | 0.25, 0.5 | ended by hand at about 32 min when the comparator's capacitors changed | none | |
| c90a645 | as committed | all three | stopped at 366.2 us, the first PH1 fall after reset | none | not recorded |
| c90a645 | copy, maximum step 2.49 us | 0.5 | stopped at 7.996 ms, 140 ns after a comparator clock edge | none | not recorded |
| c886025 | as committed | all three | stopped at 15.3 us, the first PH1D rise | none | not recorded |
| f6ea5e6 | copy of c90a645's deck with chgtol 1e-16, equal to f6ea5e6's | 0.25 | ended | 0.269521 / 0.242155 / +0.0274 | 52 min |
| f6ea5e6 | as above | 0.5 | ended | 0.484364 / 0.507845 / -0.0235 | 53 min |
| f6ea5e6 | as above | 0.75 | ended | 0.734371 / 0.757845 / -0.0235 | 51 min |
| 9ce5971 | as committed | 0.25 | ended | 0.269522 / 0.242153 / +0.0274 | 41 min |
| 9ce5971 | as committed | 0.5 | ended | 0.484367 / 0.507847 / -0.0235 | 41 min |
| 9ce5971 | as committed | 0.75 | ended | 0.734374 / 0.757847 / -0.0235 | 41 min |

In the six runs that ended, Ia and Ib were 3.960 nA and 4.015 nA, the density corrected by the integrator's residue agreed with the plain count within 0.00003, and the integrator's outputs stayed within 0.39 to 1.17 V. The runs of f6ea5e6 rejected about one time point in five (66303 to 68434), and those of 9ce5971, with the time points on the clock edges and the default charge tolerance, about 29400 to 30500, with no backup of the logic. The two decks gave the same densities within 0.00001. The error follows the sign of a (a = -8 at mu 0.25, +8 above), as an Ia/Ib ratio error of about 1.2 % does.

The short CI benches were run at their corners while designing. Their runs in CI are given in the README. The table lists the runs of the modulator and whole-circuit smoke benches.

| Bench | Commit | Corner | Outcome | Figures | CPU |
|---|---|---|---|---|---|
| modulator_smoke | 1014805 | ff_hot | ended | rc_error 0.041 | 7.4 min |
| modulator_smoke | 1014805 | ss_cold | stopped at 381.5 us, a PH1D edge | none | |
| modulator_smoke | f6ea5e6 with a retry after a stop (not committed) | ss_cold | stopped at 381.5 us, ended on the retry, voided by signoff for the first attempt's error; the integrator sat near the supply | rc_error 0.136 | 7.8 min |
| modulator_smoke | f6ea5e6 with time points on the clock edges (not committed) | tt, ss_cold | ended without a backup of the logic | rc_error 0.030, 0.012 | 8.8, 8.8 min |
| modulator_smoke | 9ce5971 (the deck without chgtol, before the commit) | tt, ss_cold, ff_hot | ended without a backup of the logic | rc_error 0.030, 0.012, 0.041 | 5.9, 5.6, 6.0 min |
| tcxo_smoke | cc2fde9 | tt | stopped at 3.07 ms | start residual 0.38 % | |
| tcxo_smoke | c90a645 | tt | ended | start residual 4.0 %, rc_error 0.079, amp_ratio 0.989, envelope +0.019 %, A1 79.8 mV, trough 199 mV | 18.3 min |
| tcxo_smoke | 18a0fa1 | tt, ss_cold, ff_hot | ended, the integrator held at the supply | start residual 0.13, 0.054, 0.035 %, envelope -0.44, -0.50, +0.002 %, trough 193, 246, 31 mV, rc_error 0.40, 0.16 and none at ff_hot | 13.7, 14.4, 15.0 min |
| tcxo_smoke | aeb9735 | tt | ended, the integrator held at the supply | start residual 0.13 %, rc_error 0.54, amp_ratio 0.998, envelope -0.011 %, A1 84.0 mV, trough 193 mV | 15.0 min |
| modulator_smoke | ae70d0c | tt | ended | rc_error -0.030, swing 382.5 mV | 6.8 min |
| tcxo_smoke | 685c2fc | tt | ended, the logic's gate lines sent afresh, old start states | start residual 2.2 %, rc_error -0.029, amp_ratio 0.984, envelope -0.76 %, A1 87.9 mV, trough 187 mV | 15.6 min |
| modulator_smoke | 685c2fc | tt | ended | rc_error -0.030 | 6.3 min |
| tcxo_smoke | 081a483 | tt | ended | start residual 0.14 %, rc_error -0.029, amp_ratio 0.985, envelope -0.73 %, A1 85.2 mV, trough 185 mV | 13.6 min |
| tcxo_smoke | copies of 081a483's deck, the reset held through the main run and C_L1 held off with the modulator running | tt | ended | envelope -0.057 % and -0.059 %, amp_ratio 0.998 and 0.998 | 13.4, 13.5 min |
| tcxo_smoke | 94b8134 | ss_cold | ended | start residual 0.022 %, rc_error -0.0097, amp_ratio 0.988, envelope -0.53 %, A1 102.3 mV, trough 245 mV | 15.2 min |
| tcxo_smoke | 94b8134 | ff_hot | ended | start residual 0.023 %, rc_error -0.056, amp_ratio 0.988, envelope -0.57 %, A1 134.7 mV, trough 31 mV | 15.4 min |
| modulator_smoke | 94b8134 | ss_cold, ff_hot | ended | rc_error -0.012, -0.041 | 4.9, 5.1 min |
| tcxo_smoke | cd0cbca (the logic's clock edges marked, old start states) | tt | ended without a backup of the logic | start residual 2.15 %, rc_error -0.029, envelope -0.76 %, amp_ratio 0.985, A1 87.9 mV, trough 186.5 mV | 12.7 min |
| tcxo_smoke | cd0cbca | ss_cold | ended without a backup of the logic | start residual 1.09 %, rc_error -0.0097, envelope -0.55 %, amp_ratio 0.988, A1 103.9 mV, trough 241.8 mV | 12.2 min |
| tcxo_smoke | cd0cbca | ff_hot | ended without a backup of the logic | start residual 0.13 %, rc_error -0.056, envelope -0.57 %, amp_ratio 0.988, A1 134.7 mV, trough 30.7 mV | 14.7 min |
| tcxo_short, six 231-period copies with one start trial | ae70d0c, cd0cbca | tt | all ended | backups and rejected points in the design notes, section 1 | 15 to 18 min each |
| tcxo_smoke | c4feb14 (start found with the modulator running, one trial) | tt | ended | start residual 0.030 %, rc_error -0.029, amp_ratio 0.9944, envelope -0.229 %, A1 61.8 mV, trough 238 mV, 7548 of 37945 points rejected | 15.8 min |
| tcxo_smoke | the tree of c4feb14 before its first guesses, three trials | tt | ended | start residual 0.033 %, rc_error -0.029, amp_ratio 0.9948, envelope -0.213 %, A1 61.5 mV, trough 238 mV | 28.6 min |
| tcxo_smoke | as above, four trials from the reset state's guess | ss_cold | ended | start residual 0.72 %, rc_error -0.0096, amp_ratio 1.0009, envelope +0.189 %, A1 66.5 mV, trough 313 mV | 36.9 min |
| tcxo_smoke | as above, two trials from 156 nA | ff_hot | ended | start residual 11.0 %, rc_error -0.056, amp_ratio 0.9977, envelope +0.014 %, A1 85.4 mV, trough 96.5 mV | 22.4 min |
| tcxo_smoke | e1d773f (the running-state search with the logic's clock-edge breakpoint, one trial) | ss_cold | ended | start residual 1.21 %, rc_error -0.0096, amp_ratio 1.0007, envelope +0.186 %, A1 66.5 mV, trough 313 mV | 17.2 min |
| tcxo_smoke | e1d773f | ff_hot | ended | start residual 1.31 %, rc_error -0.056, amp_ratio 1.0008, envelope +0.183 %, A1 77.7 mV, trough 110 mV | 16.1 min |
| tcxo_smoke | the tree of b426b02 with the new tt and ff_hot states (before 5b0c525) | tt | ended | start residual 0.0091 %, rc_error -0.029, envelope -0.234 %, A1 61.9 mV, trough 237 mV | 13.0 min |
| tcxo_smoke | as above | ff_hot | ended | start residual 0.010 %, rc_error -0.056, envelope +0.147 %, A1 79.2 mV, trough 107 mV | 14.2 min |
| tcxo_smoke | copy of b426b02's deck with the ss_cold state of 5b0c525 | ss_cold | ended | start residual 0.12 %, rc_error -0.0095, envelope +0.153 %, A1 67.3 mV, trough 312 mV | 15.9 min |

The whole-circuit runs are listed last.

| Bench | Commit | Outcome | CPU |
|---|---|---|---|
| tcxo_short | f6ea5e6 | ended by hand in its main transient at about 30 min, to restart with the logic's clock delay | 30 min |
| tcxo_short | 9ce5971 | stopped at 11.37 ms, 372 of its 2087 XO periods, with 'timestep too small' right after the logic was backed up by 0.7 ns; the start search still used the tt guesses of dc_step | about 30 min |
| tcxo_short | cd0cbca | stopped at 35.79 ms, 1172 of its 2087 XO periods, with 'timestep too small' and no backup of the logic, 57 ns after a comparator clock edge; 216156 accepted and 53417 rejected time points | 74 min |
| power | 59e712d, d6b565d | stopped in the start search (30.4 us) and in the main transient (183.1 us); design notes, section 10 | 12.5 min, about 37 min |
| power | 01be869 | stopped at 2.58093 ms, 84.6 of its 264 main periods, 0.8 us after the comparator clock rose in clock 4 (the message names xcore.xcl1.gab); start residual 0.0118, 21327 points accepted and 6415 rejected, no power_uw | about 108 min |
| power | 7c3b42c (1fa01b9 with a maximum step of tclk/103) | stopped at 321.945 us, 0.11 us after the slicer edge where PH1 first falls; start residual 0.060, 2463 points accepted and 717 rejected | about 13.5 min (14.7 min wall) |
| power | 985b686 (tclk/99) | stopped at 870.501 us, 0.64 us before a slicer edge in clock 1, as the slicer neared its threshold; 7154 accepted, 2164 rejected | about 26 min (28 min wall) |
| power | f41eb5b (tclk/101) | stopped at 2.58092 ms, 0.81 us after the comparator clock rose in clock 4, as in 01be869; 21727 accepted, 6599 rejected | about 60 min (65 min wall) |
| power | a00532f (tclk/50) | stopped at 3.07066 ms, 2.3 us after the comparator clock rose in clock 5; 21575 accepted, 7780 rejected | about 65 min (71 min wall) |
| power | 1fa01b9 (as committed, tclk/100) | ended; power_uw 0.873031, current 727.526 nA, logic 60.214 nA, start residual 0.060; 67489 accepted, 20405 rejected | about 171 min (185 min wall) |
| power | a98bc34 (tclk/97) | ended; power_uw 0.872662, current 727.218 nA, logic 60.211 nA, start residual 0.060; 67712 accepted, 20995 rejected | about 172 min (186 min wall) |


The six power runs of 2026-12-21 ran side by side, each on one thread, at about 92 % of one core by ps; their CPU is estimated from their wall time that way, because ngspice's own 'Transient analysis time' read more than the wall time in two of the stopped runs. The step variants are commits on the branches power-step97, power-step99, power-step101, power-step103 and power-step50, each 1fa01b9 with one line of the deck changed.

## 4. Open

No long bench has run at ss_cold or ff_hot, and no full or whole run has been made. The bit-density rows miss at tt and tcxo_short has not reached its end. The power bench reached its end in two of six runs at tt (0.873 uW against 3 uW); the other four stopped, so a full run may need the bench more than once.
