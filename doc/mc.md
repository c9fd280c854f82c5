# Mismatch runs

We run the specification's two mismatch sets outside sign-off, with signoff's own sample draws under a named seed. Sign-off draws its samples with seeds 1 to 40, and `make mc` draws a second set of 40 with other seeds, so together they double the samples behind each set. `make mc` rewrites the results section at the end of this note.

## Sets

| Set | Corner | Bench | Conditions | Samples | Figure, limit |
|---|---|---|---|---|---|
| mc_missed_20f | ss, 1.4 V, -40 C, res/cap high | strike | 20 fC in range 0 on chain 1, POL n and POL p | 40 each | strike.missed, 0 |
| mc_false_flags | ff, 1.98 V, 85 C, res/cap low | toggle_mc | 200 ns of 100 MHz toggling, range 0 and range 1 | 40 each | toggle_mc.false_flags, 0 |

The corner, conditions, sample count and limit of each set are read from the locked rows in signoff/ringwell.limits.toml when the target runs.

## Seeds

`signoff sim signoff/ringwell.toml BENCH --corner X --samples 40 --seed S` runs sample k (1 to 40) on the kit's mismatch section of the corner with `.option seed` set to S × 10000 + k. S = 0 repeats sign-off's own samples (seeds 1 to 40). `make mc` uses S = 1 (seeds 10001 to 10040), and `make mc MC_SEED=S` draws another set. Both seeds are in every line of the CSV files.

## Running

```
make mc                   # both sets, draw seed 1, three simulations at a time
make mc MC_SEED=2         # another draw
python3 -m ringwell.mc --sets mc_false_flags --samples 4   # a trial, leaves this note alone
```

build/mc/mc_missed_20f.csv and build/mc/mc_false_flags.csv hold one line per sample with its draw seed, sample seed, conditions, figure and whether it holds the limit. The margin columns (delay_ns and well_peak_v of a strike, headn_drop_v and headp_rise_v of toggle_mc) are read from each run's own log and are empty where the run printed none. The run folders are under build/mc/SET/spec/.

`signoff sim` on the strike bench also runs the bench's rows that have no samples, at ss, and exits non-zero when one of them is unmet. The target therefore reads the set's own row in spec/values.csv. Every drawn sample must appear there exactly once with a number, or else the set is reported as failed to run. The target exits non-zero if any sample fails its limit or any set fails to run.

## Results

`make mc` on commit 5a2f7b1 with uncommitted changes, with draw seed 1 and at most 3 simulations at a time. It took 17.8 minutes of wall time.

| Set | Corner | Conditions | Sample seeds | Samples | Failing | Sum of figure | Margin figures |
|---|---|---|---|---|---|---|---|
| mc_missed_20f | ss (1.4 V, -40 C) | hit=1 pol=0 qf=20f rng=0 | 10001 to 10040 | 40 | 0 | missed 0 | delay_ns 2.71 to 8.11, well_peak_v 0.352 to 0.373 |
| mc_missed_20f | ss (1.4 V, -40 C) | hit=1 pol=1 qf=20f rng=0 | 10001 to 10040 | 40 | 0 | missed 0 | delay_ns 4.27 to 7.7, well_peak_v 0.302 to 0.306 |
| mc_false_flags | ff (1.98 V, 85 C) | rng=0 | 10001 to 10040 | 40 | 0 | false_flags 0 | headn_drop_v 0.0189 to 0.0677, headp_rise_v 0.0565 to 0.0783 |
| mc_false_flags | ff (1.98 V, 85 C) | rng=1 | 10001 to 10040 | 40 | 0 | false_flags 0 | headn_drop_v 0.0216 to 0.0818, headp_rise_v 0.0516 to 0.0714 |

Netlists, as signoff sim named them:

- mc_missed_20f: Schematic of ringwell_inputs, ringwell_outbuf
- mc_false_flags: Schematic of ringwell_inputs, ringwell_outbuf

Failing samples:

- none

Sets that failed to run:

- none
