# Elmtick long runs

The benches in `benches/long.toml` take from tens of minutes to hours of CPU at the transistor level and run through `make long`, outside CI. Each run made so far is recorded below, failures included. Every figure is from the schematic at tt.

## 1. Runs

The table lists each run with its outcome.

| Bench | Run | Outcome | CPU |
|---|---|---|---|
| modulator, mu 0.75 | `signoff sim benches/long.toml modulator --corner tt --at mu=0.25,0.75 --samples 0`, before the bench's guard against stopped runs | stopped at 70.0 ms (clock 142 of 256) with 'timestep too small'. The printed density 0.753439 against mu_formula 0.750207 covers only 142 clocks, so it is no figure of the row | 48 min to the stop |
| modulator, mu 0.5 | the same deck with mu 0.5, run by ngspice in a private folder | stopped at 23.1 ms (clock 46) with 'timestep too small' in the bias cell's npn13G2. mu_formula 0.500204, no density printed | 16 min to the stop |
| modulator, mu 0.25 | the same command as mu 0.75 | see section 2 | |
| modulator, mu 0.75, 8 clocks | private copy of the deck with 8 clocks | the loop works: decisions 1,1,1,1,0,1,1,1,0, charge conserved within 0.2 mV for each clock | |
| power | `signoff sim signoff/elmtick.toml power --corner tt`, while the bench was in CI's configuration | stopped at 14.3 us in the first start trial with 'timestep too small' in the bias cell's npn13G2. After a clock-root buffer was added and the oscillator cells changed, its operating point no longer converged | |
| tcxo_short, tcxo_long | none | not run: estimated at 2 and 4 hours of CPU, and the same aborts are expected | |

A full 256-clock modulator run needs 86 to 92 minutes of CPU, about 21 s for each modulator clock at about 690 time points.

## 2. Open

Every long run so far has stopped with 'timestep too small' before its end, mostly in the npn13G2 devices of the bias cell at an XO edge. The modulator loop itself works.
