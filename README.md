# ringwell

ringwell is a modular bulk built-in current sensor for a secure microcontroller on SKY130 (sky130A, 1.8 V devices). Heads tie each monitored well of the logic to its rail through a long-channel device and sense the excursion that a laser or particle strike causes. Six heads share one latching tail per polarity, and FLAG rises when either tail flips. FLAG stays high until RST, and pin RNG selects a fine (0) or coarse (1) detection range. The bulk carries no offset in normal operation, and there is no trim.

The design derives from the paper on the modular bulk built-in current sensor (mBBICS), sections III.B to III.D, and the paper on the single BBICS for pull-up and pull-down networks. It differs in the heads: each sense device idles at a current set by its tail's bias, the well reaches its gate through a MIM capacitor, and the sense current is compared with the head's own keeper on a node of a few femtofarads (SN in a p-well head, SP in an n-well head). When the sense current wins, the head's inverter turns on a driver that pulls the line shared by six heads, and the tail, the plain latch of the mBBICS paper, flips. Each keeper is one unit of its side's reference diode, fed by idle copies of the sense device, so the keeper holds eight to fifteen times its head's idle current at every corner. The n-well sense device takes its body from the well and sits behind a cascode, so it idles at its bias and not on its drain-induced leakage. The p-well sense device sits in an isolated p-well tied to its monitored well, so a strike drives its body as well as its gate, and the devices that hold and refresh its gate sit in an isolated p-well on VBN, so no junction on the gate leaks while the sensor stays armed.

```
            head_n x6: tie, sense, keeper, SN, inverter, driver
 PB[0..5] ──► CC ► MS ─SN─► inv ─► MD ──HEADN──► tail_n ──DET───┐
                   ▲VBN ▲VKN                   ▲ ARM (latch)     ├─► outbuf ──► FLAG
 NB[0..5] ──► CC ► MS ─SP─► inv ─► MD ──HEADP──► tail_p ──DETB──┘     ▲ ARM
                   ▲VBP ▲VKP ▲VCP              ▲ ARMB
 RST, EN, RNG ──► inputs ──► ARM, ARMB, RNGI, RNGB
```

## Results

Figures from `signoff run signoff/ringwell.toml --only spec` and `signoff run signoff/ringwell_core.toml --only spec,drc,lvs` on the tree of commit 7cba7de, run on eight cores on 24 December 2026. The whole `.ci/run` on a clean clone of commit a2f54a1 with an empty HOME, which changes only comments, documents and the order of two lines in tb/hold.sp since, gave every figure the same to the digit but sense_gate_hold, and ended with both sign-off runs in SIGNOFF OPEN. The hold bench's sub-millivolt residues at -40 C move with the solver's ordering of the netlist, and the table gives that row from the CI run. It ran `make test` (238 tests, the layout, and both sign-off runs) in 11 minutes of wall time on eight cores, and the tool runs of both sign-off runs, faults included, summed 64.1 minutes (63.0 and 1.2), as `.ci/run` prints at its end. Every row runs on the extracted core, inputs and output stage except bias_loop_margin and sense_gate_hold, which run on the schematic head and tail cells; the monitored load and the bench drivers are schematic throughout. Every unmet row stands in signoff/pending with its reason.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| r0_pwell_20f | at most 2 ns | 1.54 ns | ss, chain 6 | within the limit at the locked corners only: at 85 C and 1.4 V these strikes fail at tt and ss (r0_pwell_20f_hot, r0_pwell_20f_armed) |
| r0_nwell_20f | at most 2 ns | 3.50 ns | ss, chain 6 | unmet (3.03 ns at tt, 1.68 ns at ff) |
| r1_pwell_50f, r1_nwell_50f | at most 2 ns | 1.07 ns, 1.39 ns | ss | met; the p-well strike also flags within 1.14 ns armed at 85 C (r1_pwell_50f_armed) |
| r1_pwell_10f, r1_nwell_10f | 0 flags | 0 | all | met |
| toggle_quiet | 0 false flags | 0 | ff | met |
| mc_missed_20f, 40 samples a polarity | at most 2 ns each | 3.86 ns | ss, n-well | unmet (every n-well sample; the p-well samples flag within 1.64 ns) |
| mc_false_flags, 40 samples a range | 0 | 0 | ff | met |
| bulk_offset | at most 5 mV | 0.0081 mV | ff | met |
| sensor_current | at most 0.5 uA | 0.485 uA | tt | met |
| reset_clear | at most 5 ns | 1.54 ns | ss | met |
| reset_rearm | at most 2 ns | 2.97 ns | ss, n-well | unmet (p-well 1.40 ns at ss) |
| powerup_low | at most 0.1 V | 0.072 V | ss | met |
| function_typical, function_corners | 0 errors | 0 | all | met |
| model_agreement | at most 20 % | no value | | unmet: the model bench stops on the comparing heads |
| logic_bench, logic_reset | 0 | 0 | RTL | met |
| flow_setup, flow_hold, flow_violations | at least 0, at least 0, 0 | 0.540 ns, 0.133 ns, 0 | slow and fast corners | met |
| core_r0_20f (drawn core alone) | at most 2 ns | 3.26 ns (n-well) | ss | unmet (p-well 1.46 ns) |
| r0_pwell_20f_typical (project row) | at most 2 ns | 1.01 ns | tt | met |
| r0_pwell_20f_hot, 9 ns after release at 85 C (project row) | at most 2 ns | 3.12 ns | ss, 1.4 V, chain 6 | unmet at 1.4 V (2.19 ns at tt); 1.66 ns worst at 1.98 V, 1.63 ns at ff |
| reset_rearm_hot, p-well at 85 C (project row) | at most 2 ns | 2.58 ns | ss, 1.4 V | unmet at ss and 1.4 V; 1.87 ns at tt and 1.4 V |
| r0_pwell_20f_armed, armed for a long time at 85 C (project row) | at most 2 ns | 3.24 ns | ss, 1.4 V, chain 6 | unmet at 1.4 V (2.32 ns at tt); 1.79 ns worst at 1.98 V, 1.73 ns at ff |
| r1_pwell_50f_armed, armed at 85 C (project row) | at most 2 ns | 1.14 ns | ss, 1.4 V | met |
| sense_gate_armed, armed at 85 C (project row) | within 5 mV of VBN | -0.0064 mV | ff | met |
| sense_gate_hold, -40 C to 85 C (project row) | within 5 mV of VBN | 0.28 mV (schematic, head and tail cells) | ss, -40 C, 1.4 V | met |
| r0_line_100f, 100 fF more on each shared line (project row) | at most 2 ns | 4.05 ns (n-well) | ss | unmet (p-well 1.79 ns) |
| powerup_release (project row) | at most 0.1 V | 0.00042 V | ff | met |
| idle_mc, 40 samples (project row) | 0 false flags | 0 | tt | met |
| sn_excursion, sp_excursion, 80 samples (project rows) | 99 mV, 54 mV | 57.0 mV, 17.5 mV | ff | met |
| bias_settle (project row) | at most 60 us | 33.4 us | ss | met |
| bias_loop_margin (project row) | at least 45 deg | 46.6 deg (schematic, head and tail cells) | ss | met |
| keeper_ratio_n, keeper_ratio_p, per head (project rows) | at least 8 | 8.95, 8.50 | ss, ff | met |

20 fC p-well strikes at 85 C and 1.4 V fail at tt and ss, both just after release and after the sensor has been armed for a long time; at 1.98 V and at ff they meet. The thick-oxide stack that sources the p-well bias leaves each head a third of its idle current at 1.4 V, and doc/sizing.md (P-well heads at 85 C) gives the attempts. 20 fC p-well strikes at ss, 1.4 V and 27 C, which no row holds, take up to 2.10 ns as well. ringwell_core, ringwell_inputs and ringwell_outbuf pass KLayout and Magic DRC with no errors and match LVS. In that CI run both layout-side faults were caught by LVS, the keeper fault by keeper_ratio_n and the controller fault by logic_bench, and the sense-gate slip was missed in signoff/ringwell.toml (signoff/pending). doc/sizing.md gives each stage's delay at ss against the budget and every attempt, doc/failures.md the failures met, and doc/design_review.rst the review cases K1 to K10, H1 and H2 with the rows that cover them. The n-well side is the open work: drawn, its struck sense device charges SP through 0.8 V at about 1.9 uA at ss, and 20 fC flags in 3.3 ns to 3.5 ns there.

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
| RST | input | high clears FLAG and re-arms both tails. Hold it at least 60 us after VDD is in range, while the sense bias settles. A reset pulse is at least 2 ns wide, and after a strike RST is released no sooner than 65 ns after the strike, the delay that the rearm bench holds at every corner |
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
| tb/ | testbenches (strike, strike_line and strike_armed on the netlist of strike_common, toggle and toggle_mc on that of toggle_common, quiescent, idle, rearm, powerup, system, keeper, bias_loop, hold), the monitored load and the bench drivers; tb/logic/ the controller's bench, reset test, sensor pin model and its pin timing |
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
