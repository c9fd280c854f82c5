# ringwell

ringwell is a modular bulk built-in current sensor for a secure microcontroller on SKY130 (sky130A, 1.8 V devices). Heads tie each monitored well of the logic to its rail through a long-channel device and sense the excursion that a laser or particle strike causes. Six heads share one latching tail per polarity, and FLAG rises when either tail flips. FLAG stays high until RST, and pin RNG selects a fine (0) or coarse (1) detection range. The bulk carries no offset in normal operation, and there is no trim.

The design derives from the paper on the modular bulk built-in current sensor (mBBICS), sections III.B to III.D, and the paper on the single BBICS for pull-up and pull-down networks. It differs in the heads: each sense device idles at a current set by its tail's bias, the well reaches its gate through a MIM capacitor, and the sense current is compared with the head's own keeper on a node of a few femtofarads (SN in a p-well head, SP in an n-well head). When the sense current wins, the head's inverter turns on a driver that pulls the line shared by six heads, and the tail, the plain latch of the mBBICS paper, flips. Each keeper is one unit of its side's reference diode, fed by idle copies of the sense device, so the keeper holds eight to fifteen times its head's idle current at every corner. The n-well sense device takes its body from the well and sits behind a cascode, so it idles at its bias and not on its drain-induced leakage.

```
            head_n x6: tie, sense, keeper, SN, inverter, driver
 PB[0..5] ──► CC ► MS ─SN─► inv ─► MD ──HEADN──► tail_n ──DET───┐
                   ▲VBN ▲VKN                   ▲ ARM (latch)     ├─► outbuf ──► FLAG
 NB[0..5] ──► CC ► MS ─SP─► inv ─► MD ──HEADP──► tail_p ──DETB──┘     ▲ ARM
                   ▲VBP ▲VKP ▲VCP              ▲ ARMB
 RST, EN, RNG ──► inputs ──► ARM, ARMB, RNGI, RNGB
```

## Results

Figures from the whole `.ci/run` on a clean clone of commit 21a6b01 on 23 December 2026, which ran `make test` (224 tests, the layout, and both sign-off runs) in 15.5 minutes on eight cores and ended with both runs in SIGNOFF OPEN. The runs of commit c914f4a before it, and of 2a94ab5 and 7266a6f after it (19.3 minutes, the last code change), gave the same figures. doc/datasheet.md was then written by `make datasheet` in the same clone, which also ran `make map`. Every row of signoff/ringwell.toml runs on the extracted core (ringwell_core drawn by layout/core.py and extracted by sign-off) with the schematic inputs, output stage and monitored load around it; signoff labels these figures "schematic" because the inputs and output stage have no layout. The schematic column is `signoff sim --schematic` or `make strike` on the same spice/ with no wire loads, from earlier runs. Every unmet row stands in signoff/pending.

| Row | Limit | Extracted core, worst | Where | Schematic, no wire loads | Status |
|---|---|---|---|---|---|
| r0_pwell_20f, range 0, 20 fC, p-well | at most 2 ns | 3.88 ns | ss | 1.42 ns (ss) | unmet (2.73 ns tt, 1.93 ns ff) |
| r0_nwell_20f, range 0, 20 fC, n-well | at most 2 ns | no flag in 20 ns | ff | 1.66 ns (ss) | unmet (6.40 ns tt, 4.82 ns ss) |
| r1_pwell_50f, range 1, 50 fC, p-well | at most 2 ns | no flag in 20 ns | ss | | unmet (1.13 ns tt, 1.54 ns ff) |
| r1_nwell_50f, range 1, 50 fC, n-well | at most 2 ns | no flag in 20 ns | ff | | unmet (4.22 ns tt, 1.19 ns ss) |
| r1_pwell_10f, range 1, 10 fC, p-well | 0 flags | 0 | all | | met |
| r1_nwell_10f, range 1, 10 fC, n-well | 0 flags | 0 | all | | met |
| toggle_quiet, 1 us of 100 MHz toggling, chains in phase | 0 false flags | 0 | ff | | met |
| mc_missed_20f, 40 samples a polarity | 0 missed | 0 | ss | | met (flags within the 20 ns window, not within 2 ns) |
| mc_false_flags, 40 samples a range | 0 false flags | 0 | ff | | met |
| bulk_offset | at most 5 mV | 0.0052 mV | ff | | met |
| sensor_current | at most 0.5 uA | 0.530 uA | tt | 0.48 uA | unmet |
| reset_clear | at most 5 ns | 20 ns (first strike not latched) | ss | | unmet (1.10 ns worst at tt) |
| reset_rearm | at most 2 ns | no flag | ss | | unmet |
| powerup_low | at most 0.1 V | 0.275 V | ff | | unmet (0.049 V worst elsewhere) |
| function_typical | 0 errors | 0 | tt | | met |
| function_corners | 0 errors | 2 | ss, ff | | unmet |
| core_r0_20f (drawn core alone) | at most 2 ns | no flag (n-well) | ff | | unmet (p-well 2.69, 3.83, 1.93 ns; n-well 6.40, 4.82 ns at tt, ss) |
| r0_pwell_20f_typical (project row) | at most 2 ns | 2.73 ns | tt | 0.89 ns | unmet |
| powerup_release (project row) | at most 0.1 V | 0.0003 V | ff | | met |
| idle_mc, 40 samples idle at tt (project row) | 0 false flags | 0 | tt | | met |
| bias_settle (project row) | at most 60 us | 42.0 us | ss | | met |
| bias_loop_margin (project row) | at least 45 deg | 50.8 deg | ss, under reset | | met (schematic tail) |
| keeper_ratio_n, keeper_ratio_p (project rows) | at least 1.5 | 2.65, 2.37 | ff | | met (schematic cells) |
| r0_fast (stretch) | at most 1 ns | no flag | ff | | printed, gates nothing |
| model_agreement, model against the strike bench at 50 fC, range 0 | at most 20 % | 8.87 % | tt, n-well | | met |
| logic_bench, failures of the controller's bench | 0 | 0 | RTL, tt timing | | met |
| logic_reset, unknown outputs after reset in Icarus | 0 | 0 | RTL | | met |
| flow_setup, routed controller | at least 0 ns | 0.540 ns | slow corner | | met |
| flow_hold, routed controller | at least 0 ns | 0.133 ns | fast corner | | met |
| flow_violations, routed controller | 0 | 0 | | | met |

ringwell_core passes KLayout and Magic DRC with no errors and matches LVS (161 devices), and both its planted faults (a missing via on one head's sense drain, and the schematic slip of signoff/ringwell.toml) are caught by LVS. The schematic meets every detection row at tt, ss and ff except r1_pwell_50f at ss, but the drawn core's wiring (about 15 fF on each HEAD, 4 fF on each sense gate, 4 fF to 5 fF on each well pin) makes every 20 fC row miss. doc/sizing.md gives the four layout attempts and the analysis, doc/failures.md the failures met, doc/design_review.rst the review cases, doc/corners.md the crossing corners and doc/mc.md the mismatch runs. doc/datasheet.md is the integrator's summary, written by `make datasheet` from the sign-off run.

## Model and detection map

ringwell/model.py follows one struck head of the earlier shared-HEAD core through its well, the struck drain, the sense device and its tail, and gives the flag delay, the threshold charge and their spread under mismatch (doc/model.md). Its parameters come from block runs of the drawn core at the same corner (ringwell/characterise.py, the sign-off bench `model`). Those block runs expect the shared HEAD, so on the comparing heads the model bench stops and model_agreement stands in signoff/pending; doc/map.md, doc/map.png, doc/datasheet.md and doc/delay_vs_charge.png are those of the shared-HEAD core and were not rebuilt.

## Controller

rtl/ringwell_ctrl.sv is the logic that an integrator places beside the sensor, on a 100 MHz clock. It synchronises FLAG through two flops, keeps a sticky alarm and a saturating 8-bit strike count, re-arms the sensor with a one-cycle RST pulse 60 ns after it sees a strike, applies EN and RNG only while it holds RST and holds RST 70 ns after the last change, and holds RST 60 us after the system reset. Its bench (tb/logic/) drives it around a pin model of the sensor whose delays, threshold charges and tie time constants come from tb/logic/sensor_timing.json, written by `make timing` from the model bench's block runs at tt (of the shared-HEAD core), and checks every pin rule above. flow/run.sh takes it through the kit's OpenROAD flow on sky130hd and times the routed block at the slow (ss, 1.40 V, -40 C) and fast (ff, 1.95 V, 100 C) libraries with a 5 % derate, one corner at a time.

![Core layout](doc/core_layout.png)

## Quick start

On a fresh machine with the kit and the tools named below, each command first installs the Python packages that it imports:

```
make strike      # one 20 fC strike at the typical corner on the schematic netlists; prints the flag delay and sn_ns
make test        # the tests, the layout, then both sign-off runs
```

`make strike RANGE=0 QF=20f TF=100p POL=n CORNER=ss VDD=1.4 TEMP=-40` runs the strike bench at any other point; every argument has a default. `PROBE="xcore.headn detb"` adds inner nodes, each printed at the strike and at its extreme after it. The test command runs `python3 -m pytest -q`, draws the core with `make layout`, and then runs `signoff run signoff/ringwell.toml` and `signoff run signoff/ringwell_core.toml`.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.4 V to 1.98 V, one domain with the monitored logic |
| RST | input | high clears FLAG and re-arms both tails. Hold it at least 60 us after VDD is in range, while the sense bias settles. A reset pulse is at least 2 ns wide, and after a strike RST is released no sooner than three tie time constants (tau0, up to 15 ns at ss) |
| EN | input | low holds both tails in reset and FLAG low. Change it only while RST is high, and hold RST 60 ns after a change |
| RNG | input | 0 fine, 1 coarse. Change it only while RST is high, and hold RST 60 ns after a change |
| FLAG | output | high after a detected strike, until reset, and gated by ARM |
| PB0..5 | analog | p-well of chain k, tied to VSS in its head |
| NB0..5 | analog | n-well of chain k, tied to VDD in its head |

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (read `signoff help`). Only its last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every check that failed stands in signoff/pending, which lists the rows not met yet with their best figure and reason, and every part of the specification not built yet. signoff/ringwell.limits.toml and signoff/ringwell_core.limits.toml are equal copies of the locked corners and rows. signoff/ringwell.toml adds the blocks (the drawn core, inputs and output stage, each with its layout), benches, simulator options, the project's own rows and three planted faults: a p-well sense gate wired to its bias (missed there, because the layout draws each head from its own table of nets, and caught by LVS in signoff/ringwell_core.toml), a p-well keeper at twice its length (caught by keeper_ratio_n), and a controller that changes EN and RNG on the edge that raises RST (caught by logic_bench). signoff/ringwell_core.toml (kind analog) judges the drawn cells alone: DRC in KLayout and Magic, LVS, extraction, the row core_r0_20f and two planted faults (a missing contact on head 3's sense drain, and the sense-gate slip), both caught by LVS.

## Layout of the repository

| Path | Content |
|---|---|
| spice/ | one block a file: ringwell_head_n, ringwell_head_p, ringwell_tail_n, ringwell_tail_p, ringwell_inputs, ringwell_outbuf, and the levels ringwell_core and ringwell |
| tb/ | testbenches (strike and strike_line on the netlist of strike_common, toggle and toggle_mc on that of toggle_common, quiescent, idle, rearm, powerup, system, keeper, bias_loop), the monitored load and the bench drivers; tb/logic/ the controller's bench, reset test, sensor pin model and its pin timing |
| rtl/ | ringwell_ctrl.sv, the controller |
| flow/ | the controller's flow settings, constraints, flow script and timing script |
| ringwell/ | kit header and runner, well estimate, device tables, sizing proposals, raw-file reader, measurement code, the model and its block runs, the map, the controller's bench runner, the flow's report reader, the datasheet, `make strike`, `make crossings`, `make mc`, and the run-time summary of the sign-off runs |
| layout/ | core.py, the gdstk script that draws ringwell_core, ringwell_inputs and ringwell_outbuf with the sizes in spice/ |
| mk/ | make fragments for the tables, the layout, the long runs, the logic, the flow and the datasheet |
| tests/ | tests of the measurement, model, logic, flow and datasheet code, their cases, fixtures from the flow, and the planted faults |
| doc/ | datasheet, model, detection map, sizing data and attempts, design review, design failures |

## Commands

| Command | What it does |
|---|---|
| make tables | gm/ID, current density, off current and delay tables of the kit devices at tt, ss and ff, into build/tables |
| make size | proposed tie and sense sizes from the tables, into build/size; spice/ is never written |
| make strike | one strike at a chosen point, with inner nodes if PROBE names them; every argument has a default |
| make layout | draws the core, the inputs and the output stage into build/gds/ (never committed); `make layout-picture` also renders doc/core_layout.png |
| make crossings | the strike and idle benches at the crossing corners on the schematic, outside CI, into build/crossings and doc/corners.md; exits non-zero when a point misses |
| make mc | both mismatch sets with a named seed (MC_SEED), outside CI, into build/mc and doc/mc.md; exits non-zero when a sample fails |
| make map | the model bench at tt, ss and ff through `signoff sim`, then the detection map and its yield into build/map/map.json, doc/map.md and doc/map.png (about 6 minutes on eight cores) |
| make timing | the model bench at tt, then the controller's pin timing from its saved parameters into tb/logic/sensor_timing.json |
| make logic | the controller's bench and reset test with tb/logic/sensor_timing.json, into build/logic |
| make flow | the controller through the OpenROAD flow, into build/flow; prints setup and hold slack and violations |
| make datasheet | doc/datasheet.md and doc/delay_vs_charge.png from build/signoff and build/map, running `make signoff` or `make map` first where their outputs are missing |
| make test | the tests, the layout, then both sign-off runs |

Python 3.11 with numpy, scipy, gdstk, matplotlib and pytest, ngspice 45, Magic, Netgen, KLayout, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under $FLOW_HOME, the sky130A kit under $PDK_ROOT and `signoff` are needed. `make strike`, `make map`, `make datasheet` and `make test` install the Python packages into the running interpreter first.
