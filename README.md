# ringwell

ringwell is a modular bulk built-in current sensor for a secure microcontroller on SKY130 (sky130A, 1.8 V devices). Heads tie each monitored well of the logic to its rail through a long-channel device and sense the excursion that a laser or particle strike causes. Six heads share one latching tail per polarity, and FLAG rises when either tail flips. FLAG stays high until RST, and pin RNG selects a fine (0) or coarse (1) detection range. The bulk carries no offset in normal operation, and there is no trim.

The design derives from the paper on the modular bulk built-in current sensor (mBBICS), sections III.B to III.D, and the paper on the single BBICS for pull-up and pull-down networks. It differs in the heads and tails: each sense device idles at a current set by its tail's bias, and the well reaches its gate through a MIM capacitor. Each keeper is mirrored from idle sense devices in its tail, so it follows the six idle heads over process, supply and temperature. The n-well sense device also takes its body from the well, and the n-well tail reads its head node through a coupled and biased inverter gate, so it trips about 0.25 V above the node's rest level at every corner.

```
 PB[0..5] ── head_n x6 ──HEADN──► tail_n ──DET───┐
              (MT0, MT1, MS, CC)  ▲ VBN  ▲ ARM   ├─► outbuf ──► FLAG
 NB[0..5] ── head_p x6 ──HEADP──► tail_p ──DETB──┘     ▲ ARM
                                  ▲ VBP  ▲ ARMB
 RST, EN, RNG ──► inputs ──► ARM, ARMB, RNGI, RNGB
```

## Results

Figures from the whole `signoff run signoff/ringwell.toml` that `.ci/run` made on a clean clone of commit e4e19e6 on 23 December 2026, on the schematic netlists of spice/ (no layout is drawn yet), each the worst over the corners tt, ss and ff that its row names. That run's verdict was SIGNOFF FAIL through its lock check alone, because the locked copy signoff/ringwell_core.limits.toml was missing from that commit. The copy was added in commit 28c9604, which changes no circuit or bench, and `.ci/run` on a clean clone of that commit ended in SIGNOFF OPEN with the same figures. Every unmet row stands in signoff/pending.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| r0_pwell_20f, range 0, 20 fC, p-well | at most 2 ns | 1.82 ns | ss | met (1.19 ns tt, 1.01 ns ff) |
| r0_nwell_20f, range 0, 20 fC, n-well | at most 2 ns | 2.45 ns | ss | unmet (1.89 ns tt, 1.24 ns ff) |
| r1_pwell_50f, range 1, 50 fC, p-well | at most 2 ns | no flag in 20 ns | ss | unmet (0.53 ns worst at tt and ff) |
| r1_nwell_50f, range 1, 50 fC, n-well | at most 2 ns | 0.88 ns | ss | met |
| r1_pwell_10f, range 1, 10 fC, p-well | 0 flags | 0 | all | met |
| r1_nwell_10f, range 1, 10 fC, n-well | 0 flags | 0 | all | met |
| toggle_quiet, 1 us of 100 MHz toggling | 0 false flags | 0 | ff | met |
| mc_missed_20f, 40 samples a polarity | 0 missed | 0 | ss | met |
| mc_false_flags, 40 samples a range | 0 false flags | 0 | ff | met |
| bulk_offset | at most 5 mV | 0.0052 mV | ff | met |
| sensor_current | at most 0.5 uA | 0.473 uA | tt | met |
| reset_clear | at most 5 ns | 0.92 ns | ss | met |
| reset_rearm | at most 2 ns | 1.96 ns | ss | met |
| powerup_low | at most 0.1 V | 0.198 V | ff | unmet (0.03 V at most at tt and ss) |
| function_typical | 0 errors | 0 | tt | met |
| function_corners | 0 errors | 0 | all | met |
| r0_pwell_20f_typical (project row) | at most 2 ns | 1.19 ns | tt | met |
| powerup_release (project row) | at most 0.1 V | 0.0002 V | ff | met |
| r0_fast (stretch) | at most 1 ns | 2.45 ns | ss | printed, gates nothing |
| model, logic and flow rows | | | | not built yet |

The planted fault `sense_gate_on_bias` is caught by r0_pwell_20f_typical. The wells, from `python3 -m ringwell.wells`, are 42.5 fF (PB) and 55.4 fF (NB) at tt, so a 20 fC strike moves them by 0.47 V and 0.36 V; the strike bench measured 0.42 V and 0.33 V with the heads' time constants acting.

The principal open items are the n-well side at ss, range 1 on the p-well side at ss and FLAG during a slow power-up at ff. doc/sizing.md records the attempts, doc/failures.md the failures met, and doc/design_review.rst the review cases.

## Quick start

On a fresh machine with the kit and the tools named below, after `bash .ci/run` has installed the Python packages:

```
make strike      # one 20 fC strike at the typical corner; prints the flag delay
make test        # the measurement tests, then the whole sign-off
```

`make strike RANGE=0 QF=20f TF=100p POL=n CORNER=ss VDD=1.4 TEMP=-40` runs the strike bench at any other point; every argument has a default. `PROBE="xdut.xcore.headn xdut.detb"` adds inner nodes, each printed at the strike and at its extreme after it. The test command runs `python3 -m pytest -q` and then `signoff run signoff/ringwell.toml`.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.4 V to 1.98 V, one domain with the monitored logic |
| RST | input | high clears FLAG and re-arms both tails. Hold it at least 60 us after VDD is in range, while the sense bias settles |
| EN | input | low holds both tails in reset and FLAG low |
| RNG | input | 0 fine, 1 coarse. Change it only while ARM is low, and hold RST 60 ns after a change |
| FLAG | output | high after a detected strike, until reset, and gated by ARM |
| PB0..5 | analog | p-well of chain k, tied to VSS in its head |
| NB0..5 | analog | n-well of chain k, tied to VDD in its head |

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (read `signoff help`). Only its last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every check that failed stands in signoff/pending, which lists the rows not met yet with their best figure and reason, and every part of the specification not built yet. signoff/ringwell.limits.toml is an equal copy of the locked corners and rows, and signoff/ringwell.toml adds the blocks, benches, simulator options, the project's own rows and the planted fault.

## Layout of the repository

| Path | Content |
|---|---|
| spice/ | one block a file: ringwell_head_n, ringwell_head_p, ringwell_tail_n, ringwell_tail_p, ringwell_inputs, ringwell_outbuf, and the levels ringwell_core and ringwell |
| tb/ | testbenches (strike, toggle, toggle_mc, quiescent, rearm, powerup, system), the monitored load and the bench drivers |
| ringwell/ | kit header and runner, well estimate, device tables, sizing proposals, raw-file reader, measurement code, `make strike` |
| tests/ | tests of the measurement code, their generated cases, and the planted fault |
| doc/ | sizing data and attempts, design review, design failures |

## Commands

| Command | What it does |
|---|---|
| make tables | gm/ID, current density, off current and delay tables of the kit devices at tt, ss and ff, into build/tables |
| make size | proposed tie and sense sizes from the tables, into build/size; spice/ is never written |
| make strike | one strike at a chosen point, with inner nodes if PROBE names them; every argument has a default |
| make test | the measurement tests, then the whole sign-off |

Python 3.11 with numpy, scipy, gdstk and pytest, ngspice 45, the sky130A kit under $PDK_ROOT and `signoff` are needed. `make mc`, `make layout`, `make map` and `make datasheet` are not built yet and are listed in signoff/pending.
