Design review
=============

The plan was reviewed before design by reviewers who had no part in it, working concrete cases by hand. A second reading of the plan added cases C1 to C4, and a review of the first circuit added F1 to F5, G1 and G2. The table keeps each failing case, how serious it is, what was done, and the test or run that covers it. A1 to A3 record the changes of architecture made since, each checked against the same cases by the runs named in its row. A review of the drawn core added K1 to K10, which led to the heads that compare locally. H1 and H2 are faults of the p-well heads found at 85 C on the drawn sensor.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The plan's well capacitance left out the zero-bias sources, the chain gates, the sense gate and the tie channel, so a 20 fC excursion was overstated.
     - Blocks rows
     - ``ringwell/wells.py`` integrates the kit's diodes and devices over the swing at each corner, and the strike bench prints ``well_peak_v``. The measured wells came out near twice the plan's figure.
     - ``python3 -m ringwell.wells`` (doc/sizing.md), strike bench ``well_peak_v``
   * - R2
     - A gate-on-well sense device at ss and -40 C cannot deliver the charge that trips a HEAD shared by six heads.
     - Blocks rows
     - Confirmed by ``make tables``: four to five decades short on the p-well side and 40 to 80 times on the n-well side. The sense gate is now biased and capacitively coupled (A1). The ss detection rows still miss and stay in signoff/pending with their best figures and three recorded attempts.
     - ``make tables``, strike rows at ss, doc/sizing.md
   * - R3
     - A fixed keeper cannot both hold against leakage at ff and lose to the sense current at ss.
     - Blocks rows
     - Each sense device idles at a current set by its tail's bias, far above its leakage, and each keeper is mirrored from idle sense devices of its own side whose drains sit near HEAD's rest level (F2), so the keeper's margin holds within every corner. Both tails stay quiet at ff.
     - ``toggle_quiet``, ``mc_false_flags``, ``powerup_release``
   * - R4
     - A range-1 tie near the strike's decay time leaves 50 fC with too little sense charge at ss.
     - Blocks rows
     - tau1 was chosen from the measured sweep, about 0.2 ns on the p-well and 0.35 ns on the n-well side at tt. 10 fC stays silent at every corner and 50 fC flags on the n-well side at every corner, but 50 fC misses at ss on the p-well side, which stays in signoff/pending.
     - tau1 sweep in doc/sizing.md, rows ``r1_*``
   * - R5
     - At power-up with RST held, a ratioed reset loses and FLAG follows EN.
     - Blocks a row
     - FLAG = ARM and (DET or not DETB), and each reset device works against an open ARM or ARMB device.
     - ``powerup_low``
   * - R6
     - DET to FLAG in 0.2 ns at ss is out of reach with hd cells.
     - Erodes margin
     - The output stage is built of kit primitives with pfet_01v8 pull-ups, and the strike bench prints ``det_ns`` beside ``delay_ns``.
     - strike bench ``det_ns``
   * - R7
     - Rows held on extracted transistors would be judged on the schematic.
     - Partly not a fault
     - The core is drawn by layout/core.py and judged in signoff/ringwell_core.toml (kind analog): KLayout and Magic DRC with no errors, LVS matched. signoff/ringwell.toml gives ringwell_core its ``layout`` key, so every row runs on the extracted core with the schematic inputs, output stage and monitored load around it.
     - ``make layout``, signoff/ringwell_core.toml ``drc``, ``lvs``, ``core_r0_20f``, and every row of signoff/ringwell.toml
   * - R8
     - CI time rested on unmeasured run times.
     - Erodes margin
     - Each bench's time is measured at ss and ff and written as its ``minutes``. The planted circuit faults aim at short rows (the typical-corner system row and the keeper bench), and the logic fault at the controller's RTL bench. The model bench took 3.7 minutes for its two polarities side by side at tt (``signoff sim signoff/ringwell.toml model --corner tt -j 2``).
     - CI log
   * - A1
     - Built as planned, the gate-on-well head moved HEADN by 30 mV for 20 fC at tt and never flagged.
     - Blocks rows
     - Sense gates are biased from a replica in the tail (VBN, VBP) through a leakage resistor and refreshed by a switch while the tail is disarmed, and the well reaches the gate through a 32 fF MIM capacitor. The heads gained a bias pin and an arming pin. The n-well tail sinks HEADP in a diode and mirrors its current onto DETB (replaced in A2).
     - strike bench at tt, doc/failures.md
   * - C1
     - A keeper bias that starts weak lets HEADN drift to trip after a cold power-up with RST released early, and no bench looks there.
     - Blocks a row
     - The keepers are mirrored from idle sense devices and conduct as soon as the bias does. The bias charges the heads' gates through the refresh switches in about 10 us at tt and 40 us at ss, so the pin table requires RST held 60 us after power-up. The powerup bench releases RST at that time and watches FLAG for 2 ms, and it stays low at every corner.
     - ``powerup_release`` (own row)
   * - C2
     - Rows held on extracted transistors are judged only in a schematic configuration.
     - Blocks release
     - The strike and toggle rows, and every other row of signoff/ringwell.toml, run on the extracted ringwell_core since it was drawn. The estimated wire loads left the schematic at the same time.
     - signoff/ringwell.toml rows, CI log
   * - C3
     - clear_ns passes when the latch fires again after the reset and stays set, and rearm_delay_ns has no rule for a FLAG already high.
     - Hides a failure
     - ``measure.rearm_figures`` prints both figures as their full windows when FLAG is high at any time from 5 ns after the reset starts to the second strike, and requires a new rising edge for ``rearm_delay_ns``.
     - tests/test_measure.py (re-fire and already-high cases), ``reset_clear``, ``reset_rearm``
   * - C4
     - After RNG goes from 1 to 0, MT1's channel charge leaves the wells biased against detection when the sensor re-arms.
     - Blocks a row
     - The system bench changes RNG under reset, holds RST 60 ns after the change and then strikes 20 fC 10 ns after the release. The controller (rtl/ringwell_ctrl.sv) changes EN and RNG only while it holds RST, holds RST 70 ns after the last change, and re-arms no sooner than 60 ns after the synchronised FLAG. Its bench checks each rule against a pin model of the sensor whose delays come from the model at tt, and the planted fault that changes the settings on the edge that raises RST is caught there.
     - system bench, ``function_typical``, ``logic_bench``, fault ``ctrl_settings_with_rst``
   * - F1
     - At tt the struck n-well head delivered about 4 fC within 1.5 ns, while the diode sink and its 0.42 mirror onto a 20 fF DETB needed about 29 fC before INV2 closed the loop. DETB fell 0.29 V in 20 ns.
     - Blocks rows
     - The n-well heads drive HEADP directly against a saturated keeper. INV1's gate is coupled from HEADP through 18 fF and rests at a sixteenth of its pull-up current, so the latch regenerates once HEADP has risen about 0.25 V from its rest level at every corner. The sense device is lvt 4/0.35 with its body on NB (A2). The strike bench prints ``det_ns`` for both polarities. On the schematic with no wire loads r0_nwell_20f is 1.23, 1.66 and 0.86 ns at tt, ss and ff. On the drawn core it misses (A3), and it stays in signoff/pending.
     - ``r0_nwell_20f``, strike bench ``det_ns``, ``function_typical``
   * - F2
     - The sense devices idled at 1.7 times their share of the bias at ff, because the replica's drain sat at VBN while the heads' drains sat near the rails. The n-well keeper was a thick pfet against thick nfet bias sources, and its weak-inversion mirror moved a factor of two per sigma.
     - Blocks rows
     - Each keeper is mirrored from three idle sense devices of its own side, biased like the heads and with their drains near HEAD's rest level, so the keeper follows the heads' idle current with its drain-induced gain over every corner. Both keepers are eight times their diode. The keeper bench reads each keeper's current at its tail's trip over the six idle heads' current, from the cells the core places: 3.71, 5.47 and 2.65 at tt, ss and ff on the p-well side, 2.83, 3.52 and 2.37 on the n-well side. Over 40 mismatch samples the lowest is 1.04 (p-well, ff), and a floor of three sigma is not met on the p-well side. With the chains idle, none of 40 samples of the extracted core flags at tt (``idle_mc``), but 3 of 40 schematic samples flag on the n-well side just after the release, when VBP jumps past VDD.
     - ``keeper`` bench (keeper_ratio_n, keeper_ratio_p at tt, ss and ff), ``idle_mc`` (own row), ``toggle_quiet``, ``mc_false_flags``, ``powerup_release``; signoff/pending ``keeper_ratio`` and ``idle_release_kick``
   * - F3
     - The bias branches and idle heads drew 842 nA of the 0.98 uA at tt, and the thick bias sources gave 4.8 times more current at tt than at ss.
     - Blocks a row
     - The p-well bias is 23 nA into a replica of three sense devices (ten thick devices in series) and the n-well bias 47 nA into a replica of six. The schematic draws 0.48 uA at tt, and the drawn core 0.51 uA, which misses the row. The thick stacks still move about 5 times between tt and ss. A MOS-only self-biased reference was tried and settled near 60 pA, so no self-biased block was added. The n-well replica with its follower is a feedback loop: opened at the replica's transconductance, its phase margin is 95 degrees armed and 72 under reset at tt, and 77 and 51 at ss, with a 12 x 12 um capacitor on X; at ff its gain stays below one. The p-well bias has no loop. VBN and VBP settle within 2 % in 10.3 us (tt), 41.5 us (ss) and 10.7 us (ff) after a 1 us ramp, and have settled by the end of a 1 ms ramp.
     - ``sensor_current``, ``bias_loop_margin`` and ``bias_settle`` (own rows), bias_loop and powerup benches
   * - F4
     - After a reset HEADP sat at 0 V and climbed 15 mV/ns, DETB settled in 35 ns, and each refresh switch left 0.2 fC to 0.4 fC on its gate against detection.
     - Blocks a row
     - Each refresh switch is 0.84/0.15 with a 0.42/0.15 dummy whose ends are both on the sense gate, driven by the opposite arming signal (the heads gained both ARM and ARMB), and nine dummy fingers on VBN take back the switches' charge on that side. At the strike, 9 ns after the release, the sense gates sit within 6 mV of their bias and VBN within 10 mV of its settled level at tt and ss, and a strike at 1 us gives the same delay within 0.12 ns (doc/sizing.md). A pfet dummy on VBP was removed again because it leaked at ff, so VBP still sits 39 mV (tt) and 17 mV (ss) above its settled level at the strike. HEADN and HEADP are reset to their rails, within 25 mV and 45 mV of their rest levels.
     - strike rows, doc/sizing.md (gates at the strike), ``reset_rearm``; signoff/pending ``switch_charge`` (VBP side)
   * - F5
     - Antiphase chains give HEAD 3 I0 (e^x + e^-x - 2), while six chains in phase give 6 I0 (e^x - 1). The leakage element also rectifies long well lobes.
     - Erodes margin
     - The toggle and toggle_mc benches drive all six chains in phase. They stay quiet at ff on the schematic (``signoff sim`` toggle, and toggle_mc with sign-off's 40 samples), and one sample of another draw (`make mc`, seed 1) flagged on the p-well side. A symmetric leak of two lvt devices gated from their middle node was tried and lost the gate at ss (doc/failures.md), so the one-sided device stays.
     - ``toggle_quiet``, ``mc_false_flags``, doc/mc.md; signoff/pending ``toggle_in_phase`` (symmetric leak)
   * - G1
     - r0_pwell_20f was 1.68 ns at ss on the schematic, and extraction usually adds 10 % to 20 %.
     - Erodes margin
     - Not met. On the schematic the output stage was rebuilt (0.2 ns at ss), the p-well sense device is 1.5/0.25 and the p-well keeper eight times its diode, and with no wire loads r0_pwell_20f is 1.42 ns at ss (`make strike CORNER=ss` on commit 5a2f7b1). With the drawn core's wiring it is far slower (doc/sizing.md).
     - ``r0_pwell_20f``, ``core_r0_20f``; signoff/pending ``pwell_margin``
   * - G2
     - The pending row wells_diode and the failure note on floating wells said that the kit's well diodes carry no DC current. They do conduct forward: the review's probe found a 21.75 um² pw2dn at 0.70 V carrying about 30 uA at tt.
     - Record
     - The row and the note were corrected to keep only what is true. The stop is numerical: without the bleeds the solver lifts the load's floating p-wells 0.25 V to 0.3 V above VDD until ngspice stops at the pw2dn diode's knee. It needs the chain's nfets on the floating p-well, the 20 ohm route and the pw2dn diode of tb/load.sp, and disappears with 10 ns steps. The bleeds stay. The n-well diode of the head (pd2nw) left the schematic when the core was drawn, since the extracted core carries that well's capacitance.
     - powerup and system benches with and without the bleeds, doc/failures.md (floating load p-wells); signoff/pending ``wells_diode`` and ``powerup_bleeds``
   * - A2
     - The first circuit's n-well tail did not flag 20 fC at tt, and both tails flagged with no strike at ff (F1, F2).
     - Blocks rows
     - The n-well tail is rebuilt as F1 describes, both keepers copy idle sense devices (F2), the n-well sense device takes its body from NB, and the bias needs 60 us to settle at ss, so the pin table now holds RST 60 us after VDD is in range. Checked against R1 to R8, C1 to C4 and F1 to F5 by the strike, toggle, rearm, powerup and system benches at tt, ss and ff.
     - ``function_typical``, ``function_corners``, ``powerup_release``, ``toggle_quiet``
   * - A3
     - The drawn core, extracted, flagged no 20 fC strike within 20 ns at tt or ss. HEAD carried 20 fF of wiring against the 5 fF estimate, each sense gate and well pin several femtofarads, and DETB 25 fF.
     - Blocks rows
     - The heads were redrawn as compact cells, HEAD shortened, and each tail buffers its latch node (LAT) locally before the route to the output stage. The heads gained both arming pins for the switch-charge dummies. The extracted core now flags 20 fC in 2.73 ns (p-well) and 6.40 ns (n-well) at tt (`.ci/run` on a clean clone of commit 82fce86), but misses 2 ns at every corner but ff on the p-well side, and the n-well side does not flag at ff. The rows stay open with their figures and the layout attempts in doc/sizing.md.
     - ``core_r0_20f``, every detection row of signoff/ringwell.toml; signoff/pending
   * - K1
     - One struck sense device had to move the shared HEAD, about 15 fF of route plus six drains, by 0.3 V to 0.45 V from a few nanoamperes of idle current. The extracted core flagged 20 fC in 3.88 ns (p-well) and 4.82 ns (n-well) at ss, and the n-well side not at all at ff.
     - Blocks rows
     - Each head compares its sense current with its own keeper on SN or SP, of about 2 fF of wiring once drawn, and a rail-powered driver pulls the shared line, whose capacitance now costs tenths of a nanosecond. The tails are plain latches. The p-well side meets 2 ns on the extracted sensor at every corner (1.85 ns at ss), though 4 of its 40 mismatch samples at ss do not; the n-well side does not (K7, 3.51 ns at ss), and its rows stay in signoff/pending (``.ci/run`` on a clean clone of commit f3309ec).
     - every detection row on the extracted sensor, ``r0_line_100f`` (own row, 100 fF more on each shared line at ss), strike bench ``sn_ns``
   * - K2
     - ``.ci/run`` took 38 minutes on eight cores and failed: the model and logic commands timed out at 8 minutes inside the whole run, and the spec group alone added to about 229 CPU minutes.
     - Blocks the landing
     - ngspice expands the kit's devices in a fifth of the time with ``set skywaterpdk``; the strike bench places breakpoints over the strike and no longer steps at 20 ps through 32 ns; the toggle benches step at up to 200 ps; the idle mismatch set runs a 10 us bench of its own in place of the 1 ms quiescent run; the logic bench reads pin timing written once by ``make timing`` from the model bench's block runs. ``.ci/run`` ends by printing the summed run time of both sign-off runs, read from their run folders by ``ringwell/runtime.py``, and each bench's ``minutes`` is three times its longest run in a whole run.
     - the CI log (run time line), tests/test_runtime.py
   * - K3
     - core_r0_20f could not pass while ringwell_inputs and ringwell_outbuf had no layout, and every figure of signoff/ringwell.toml was labelled schematic.
     - Blocks a row
     - layout/core.py also draws both cells, DRC and LVS clean, and both configurations give them their layout keys.
     - ``core_r0_20f``, signoff/ringwell_core.toml ``drc``, ``lvs``; the labels of signoff/ringwell.toml
   * - K4
     - powerup_low was blamed on ARM, but at VDD 0.30 V on the 1 ms ramp at ff the output gate was right and the driver's standard-Vt 6 um pull-up leaked past its 1 um pull-down.
     - Blocks a row; record
     - The driver is an hvt 8/0.15 pull-up over an lvt 2/0.15 pull-down, and an lvt 1/0.35 device holds FLAGB high while ARM is undefined (doc/failures.md). DETB to FLAG stays three stages.
     - ``powerup_low`` at every corner on both ramps
   * - K5
     - With the n-well heads idling on their drain-induced leakage the sensor stayed over 0.5 uA at tt.
     - Blocks a row
     - Each n-well sense drain and its reference copies sit behind a cascode whose gate VCP the tail sets from two lvt diodes below VDD. The n-well replica, cut to two sense devices for a while to buy current at ss (K7), is three again, and the sensor draws 0.429 uA at tt (``signoff sim signoff/ringwell.toml quiescent``, commit c1f1c04).
     - ``sensor_current``
   * - K6
     - A per-head keeper window of 4 to 10 could not absorb one pair's mismatch.
     - Blocks a row
     - No upper bound but the range 1 window. Each keeper is one unit of its side's reference diode (lvt 0.42/0.5 on the p-well side, nfet 0.42/1 on the n-well side against a diode of three units, nine times by ratio, because at ff the idle n-well sense device is near threshold and a keeper of twelve left the struck head no gain), and the keeper bench reads each head's keeper at its inverter's trip over its idle sense current at every corner, against at least 8: 9.13 (p-well heads, ss) and 8.55 (n-well heads, ff) on commit 0cf38d8.
     - ``keeper_ratio_n``, ``keeper_ratio_p`` (own rows, at least 8), ``mc_false_flags``, ``idle_mc``, fault ``keeper_half``
   * - K7
     - The drafted budget put the n-well flag at 1.8 ns to 2.0 ns at ss, since SP must swing about 0.7 V on about 5 fF.
     - Erodes margin
     - The budget table in doc/sizing.md gives each stage measured at ss. On the schematic with the lumped loads the n-well flag is 2.09 ns at ss; drawn, it is 3.25 ns on chain 1 and 3.50 ns on chain 6 once the sense drain is strapped beside its cascode and the keeper is nine times the idle current (``signoff sim signoff/ringwell.toml strike --samples 0``, commit c1f1c04). Even SP rested on an ideal source near its trip left 2.46 ns, since SPB to FLAG takes 1.1 ns at ss. The attempts and the analysis that bounds it are in doc/sizing.md, and the rows stay in signoff/pending.
     - strike bench ``sn_ns`` and ``det_ns``, ``r0_nwell_20f``, doc/sizing.md
   * - K8
     - A keeper bias decoupled to the wrong rail starts with every keeper off at power-up.
     - Erodes margin
     - VKN is decoupled to VSS and VKP to VDD, so both keepers start strong, and a start-up kick charges VBN from the rail on a fast ramp, so VKN now rises to its level from below at ss. The powerup bench reads the settling of VBN, VBP, VKN, VKP and VCP: 34.8 us at ss, set by VCP (``signoff sim signoff/ringwell.toml powerup --corner ss``, commit 46a4ce1).
     - ``bias_settle``, ``powerup_release``
   * - K9
     - Toggling moved the old shared line 19 mV to 82 mV, as much as it could move a 4 fF node.
     - Record
     - The toggle mismatch bench prints the largest move of any head's SN and SP while armed, against a tenth of each node's swing to its inverter's trip at ff.
     - ``sn_excursion``, ``sp_excursion`` (own rows), ``toggle_quiet``, ``mc_false_flags``
   * - K10
     - mc_missed_20f counted a strike flagged at 4 ns as detected, because a miss was only a flag absent from the 20 ns window.
     - Record; the locked row changed
     - The locked row now reads each sample's flag delay against 2 ns, and the project copies the changed lock. ``make mc`` prints the worst figure of each set.
     - ``mc_missed_20f``
   * - H1
     - Armed for milliseconds at 85 C, p-well sense gates sank up to 123 mV below VBN on junction leakage, and 20 fC went unflagged.
     - Blocks rows
     - Hold and refresh devices in an isolated p-well on VBN.
     - ``sense_gate_armed``, ``sense_gate_hold``, ``r0_pwell_20f_armed``, ``r1_pwell_50f_armed``
   * - H2
     - At 85 C the struck p-well sense device gains less per volt, and at 1.4 V IB falls, so 20 fC took up to 5.6 ns.
     - Blocks rows
     - Body-tied sense device, each head at IB/4. 1.4 V still misses.
     - ``r0_pwell_20f_hot``, ``reset_rearm_hot``, ``r0_pwell_20f_armed``
