# Crossing corners

The three locked corners pair slow devices with the low supply and the cold, and fast devices with the high supply and the heat. We run the shortest strike and idle benches where the specification's ranges cross in other ways: the supply and temperature swapped against ss and ff, the skewed processes at both extremes, and the MIM caps and resistors set against the transistors. `make crossings` runs them once, outside CI, and rewrites the results section at the end of this note.

## Points

| Point | Devices | VDD | Temperature | Resistors and MIM caps |
|---|---|---|---|---|
| ss_1v98_cold | ss | 1.98 V | -40 C | high, as at the ss corner |
| ff_1v4_hot | ff | 1.4 V | 85 C | low, as at the ff corner |
| sf_1v4_hot | sf | 1.4 V | 85 C | typical |
| sf_1v98_cold | sf | 1.98 V | -40 C | typical |
| fs_1v4_hot | fs | 1.4 V | 85 C | typical |
| fs_1v98_cold | fs | 1.98 V | -40 C | typical |
| ff_rc_high | ff | 1.98 V | 85 C | high |
| ss_rc_low | ss | 1.4 V | -40 C | low |

The kit's combined library pairs no passive corner with sf or fs, so the skewed points keep typical passives. The model header of each point comes from `kit.header()` with the process, resistor and capacitor corners above, as sign-off writes its own corners.

## Benches

- tb/strike.sp at 20 fC in range 0, and at 50 fC and 10 fC in range 1. Each charge is struck with POL n (NMOS drain into its p-well) and POL p (PMOS drain from its n-well), on chain 1 and on chain 6 as in the locked rows. The flag must rise within 2 ns of a 20 fC range-0 or 50 fC range-1 strike, and 10 fC in range 1 must raise no flag within the bench's 20 ns window.
- tb/toggle.sp, 1 us with the six chains toggling at 100 MHz, in range 0 and range 1. It must raise no false flag.

The decks are sign-off's own, unchanged. The cells come from spice/ through `kit.leaf_includes()`, so these runs are on the schematic netlists even where sign-off simulates an extracted layout. Since the core was drawn the schematic carries no wire loads, so these figures are faster than the extracted core's, which misses the 20 fC rows at the locked corners already (README). The decks start from ngspice's operating point, where the sense bias has already settled, so they release RST after a few nanoseconds rather than after the 60 us that a power-up needs. The row parameters stand ahead of the deck body, and every run has `set num_threads=1` and `gmin=1e-15`.

Figures come from `python3 -m ringwell.measure strike DIR` and `python3 -m ringwell.measure toggle DIR`, the same post-processing as sign-off. A strike cell shows the worst of chains 1 and 6. A run that stops, prints an ngspice error or leaves a record that the measurement rejects is listed as failed to run, and its cell counts neither as met nor as a figure. The target exits non-zero if any cell is missed or failed.

## Running

```
make crossings                    # 112 runs, three at a time
python3 -m ringwell.crossings --points sf_1v4_hot --cases r0_20f   # a subset, leaves this note alone
```

Each run has its own folder build/crossings/POINT/RUN with the deck, the ngspice log, the record and the measurement's output. build/crossings/results.csv holds every run's figures, and build/crossings/run.txt the command and commit.

## Results

`make crossings` on commit c1f1c04, on the schematic netlists of spice/. It made 112 runs, at most 3 at a time, in 4.8 minutes of wall time. Delays are the worst of hits 1 and 6, and the 10 fC columns count the hits that flagged.

| Point | 20 fC, range 0, POL n | 20 fC, range 0, POL p | 50 fC, range 1, POL n | 50 fC, range 1, POL p | 10 fC, range 1, POL n | 10 fC, range 1, POL p | idle, range 0 | idle, range 1 |
|---|---|---|---|---|---|---|---|---|
| ss_1v98_cold (ss, 1.98 V, -40 C, res/cap high) | 0.475 ns | 0.767 ns | 0.297 ns | 0.433 ns | 0 of 2 flagged | 0 of 2 flagged | 0 false flags | 0 false flags |
| ff_1v4_hot (ff, 1.4 V, 85 C, res/cap low) | 0.713 ns | 0.805 ns | 0.429 ns | 0.574 ns | 0 of 2 flagged | 0 of 2 flagged | 0 false flags | 0 false flags |
| sf_1v4_hot (sf, 1.4 V, 85 C, res/cap typical) | 0.726 ns | 1.53 ns | 0.523 ns | 0.739 ns | 0 of 2 flagged | 0 of 2 flagged | 0 false flags | 0 false flags |
| sf_1v98_cold (sf, 1.98 V, -40 C, res/cap typical) | 0.346 ns | 0.612 ns | 0.255 ns | 0.378 ns | 0 of 2 flagged | 0 of 2 flagged | 0 false flags | 0 false flags |
| fs_1v4_hot (fs, 1.4 V, 85 C, res/cap typical) | 1.52 ns | 1.05 ns | 0.525 ns | 0.687 ns | 0 of 2 flagged | 0 of 2 flagged | 0 false flags | 0 false flags |
| fs_1v98_cold (fs, 1.98 V, -40 C, res/cap typical) | 0.442 ns | 0.805 ns | 0.264 ns | 0.491 ns | 0 of 2 flagged | 0 of 2 flagged | 0 false flags | 0 false flags |
| ff_rc_high (ff, 1.98 V, 85 C, res/cap high) | 0.475 ns | 0.67 ns | 0.274 ns | 0.454 ns | 0 of 2 flagged | 0 of 2 flagged | 0 false flags | 0 false flags |
| ss_rc_low (ss, 1.4 V, -40 C, res/cap low) | 0.892 ns | 1.34 ns | 0.712 ns | 0.76 ns | 0 of 2 flagged | 0 of 2 flagged | 0 false flags | 0 false flags |

Missed:

- none

Failed to run:

- none
