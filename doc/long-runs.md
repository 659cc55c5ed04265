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

RUNS_TABLE

## 4. Open

OPEN_TEXT
