# ringwell

ringwell is a modular bulk built-in current sensor for a secure microcontroller on SKY130 (sky130A, 1.8 V devices). Heads tie each monitored well of the logic to its rail through a long-channel device and sense the excursion that a laser or particle strike causes. Six heads share one latching tail per polarity, and FLAG rises when either tail flips. FLAG stays high until RST, and pin RNG selects a fine (0) or coarse (1) detection range. The bulk carries no offset in normal operation, and there is no trim.

The design derives from the paper on the modular bulk built-in current sensor (mBBICS), sections III.B to III.D, and the paper on the single BBICS for pull-up and pull-down networks. It differs in the heads: each sense device idles at a current set by its tail's bias, and the well reaches its gate through a MIM capacitor, so the keeper, a copy of the bias source, holds a fixed margin over the six idle heads in every corner.

```
 PB[0..5] ── head_n x6 ──HEADN──► tail_n ──DET───┐
              (MT0, MT1, MS, CC)  ▲ VBN  ▲ ARM   ├─► outbuf ──► FLAG
 NB[0..5] ── head_p x6 ──HEADP──► tail_p ──DETB──┘     ▲ ARM
                                  ▲ VBP  ▲ ARMB
 RST, EN, RNG ──► inputs ──► ARM, ARMB, RNGI, RNGB
```

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.4 V to 1.98 V, one domain with the monitored logic |
| RST | input | high clears FLAG and re-arms both tails |
| EN | input | low holds both tails in reset and FLAG low |
| RNG | input | 0 fine, 1 coarse; change it only while ARM is low, and hold RST 60 ns after a change |
| FLAG | output | high after a detected strike, until reset; gated by ARM |
| PB0..5 | analog | p-well of chain k, tied to VSS in its head |
| NB0..5 | analog | n-well of chain k, tied to VDD in its head |

## Results

RESULTS_TABLE

## Quick start

On a fresh machine with the kit and the tools below:

```
bash .ci/run                  # installs the Python packages, builds the tables, runs the test command
make strike                   # one strike at the typical corner; prints the flag delay
make strike RANGE=0 QF=20f TF=100p POL=n CORNER=ss VDD=1.4 TEMP=-40
```

The test command is `make test`. It runs the measurement code's tests (`python3 -m pytest -q`) and then `signoff run signoff/ringwell.toml`, the whole sign-off.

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
| make strike | one strike at a chosen point; every argument has a default |
| make test | the measurement tests, then the whole sign-off |

Python 3.11 with numpy, scipy, gdstk and pytest, ngspice 45, the sky130A kit under $PDK_ROOT and `signoff` are needed. `make mc`, `make layout`, `make map` and `make datasheet` are not built yet and are listed in signoff/pending.
