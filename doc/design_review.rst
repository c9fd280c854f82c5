Design review
=============

The plan was reviewed before design by reviewers who had no part in it, working concrete cases by hand. A second reading of the plan added cases C1 to C4, and a review of the first circuit added F1 to F5, G1 and G2. The table keeps each failing case, how serious it is, what was done, and the test or run that covers it. A1 and A2 record the changes of architecture made since, each checked against the same cases by the runs named in its row.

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
     - The core is not drawn yet. Its drawing adds a ``layout`` key, which makes every row run on the extracted core, and a configuration of kind analog for DRC and LVS.
     - Not built yet (signoff/pending ``layout``)
   * - R8
     - CI time rested on unmeasured run times.
     - Erodes margin
     - Each bench's time is measured at ss and ff and written as its ``minutes``. The planted fault aims at a typical-corner row of the strike bench.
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
     - Not built yet. When the core is drawn, its ``layout`` key makes the strike and toggle rows run on the extracted ringwell_core with inputs, outbuf and wells around it, and CI's time budget must grow by those runs.
     - signoff/pending ``layout``
   * - C3
     - clear_ns passes when the latch fires again after the reset and stays set, and rearm_delay_ns has no rule for a FLAG already high.
     - Hides a failure
     - ``measure.rearm_figures`` prints both figures as their full windows when FLAG is high at any time from 5 ns after the reset starts to the second strike, and requires a new rising edge for ``rearm_delay_ns``.
     - tests/test_measure.py (re-fire and already-high cases), ``reset_clear``, ``reset_rearm``
   * - C4
     - After RNG goes from 1 to 0, MT1's channel charge leaves the wells biased against detection when the sensor re-arms.
     - Blocks a row
     - The system bench changes RNG under reset, holds RST 60 ns after the change and then strikes 20 fC 10 ns after the release. The controller that must keep that rule is not built yet, and the rule stands in signoff/pending under ``logic``.
     - system bench, ``function_typical``
   * - F1
     - At tt the struck n-well head delivered about 4 fC within 1.5 ns, while the diode sink and its 0.42 mirror onto a 20 fF DETB needed about 29 fC before INV2 closed the loop. DETB fell 0.29 V in 20 ns.
     - Blocks rows
     - The n-well heads drive HEADP directly against a saturated keeper. INV1's gate is coupled from HEADP through 18 fF and rests at a sixteenth of its pull-up current, so the latch regenerates once HEADP has risen about 0.25 V from its rest level at every corner. The sense device is lvt 4/0.35 with its body on NB (A2). The strike bench prints ``det_ns`` for both polarities. r0_nwell_20f is met at tt (1.89 ns) and ff (1.24 ns) and misses at ss (2.45 ns), which stays in signoff/pending.
     - ``r0_nwell_20f``, strike bench ``det_ns``, ``function_typical``
   * - F2
     - The sense devices idled at 1.7 times their share of the bias at ff, because the replica's drain sat at VBN while the heads' drains sat near the rails. The n-well keeper was a thick pfet against thick nfet bias sources, and its weak-inversion mirror moved a factor of two per sigma.
     - Blocks rows
     - Each keeper is now mirrored from three idle sense devices of its own side, biased like the heads and with their drains near HEAD's rest level (an lvt diode holds that level), so the keeper follows the heads' idle current with its drain-induced gain over every corner. The n-well keeper is eight times its diode (four times the idle heads), because at six times the mismatch of the diode let 3 of 80 samples latch at ff, and the p-well keeper six times. Each stays saturated from about 0.1 V past the rest level. The n-well replica's drain is held below VBP by a follower, and the p-well sense device is 2/0.25, which halves its drain-induced gain against 0.15 um. Both tails stay quiet at ff. The quiescent bench figures keeper_ratio_n and keeper_ratio_p and the 40-sample idle run at tt are not built yet.
     - ``toggle_quiet``, ``mc_false_flags``, ``powerup_release``; signoff/pending ``keeper_ratio``
   * - F3
     - The bias branches and idle heads drew 842 nA of the 0.98 uA at tt, and the thick bias sources gave 4.8 times more current at tt than at ss.
     - Blocks a row
     - The p-well bias is 31 nA into a replica of three sense devices and the n-well bias 47 nA into a replica of six, and the idle heads carry about 13 nA (p-well) and 26 nA (n-well) at tt. The sensor draws 0.47 uA at tt. The thick stacks still move about 3.3 times between tt and ss, and no self-biased reference was added. The n-well replica with its follower is a feedback loop whose stability is not shown yet.
     - ``sensor_current``; signoff/pending ``bias_loop``
   * - F4
     - After a reset HEADP sat at 0 V and climbed 15 mV/ns, DETB settled in 35 ns, and each refresh switch left 0.2 fC to 0.4 fC on its gate against detection.
     - Blocks a row
     - HEADP is reset to 0 V and DETB to VDD, within 10 mV (tt) to 80 mV (ff) of their armed rest levels, and INV1's coupled gate is refreshed until about 1 ns after the release, so it is set with HEADP at rest. HEADN is reset to VDD, next to its rest level. The refresh switches' charge is not cancelled yet, and the strike bench still strikes 9 ns after the release rather than in the armed steady state. reset_rearm is met at every corner.
     - ``reset_rearm``, ``reset_clear``; signoff/pending ``switch_charge``
   * - F5
     - Antiphase chains give HEAD 3 I0 (e^x + e^-x - 2), while six chains in phase give 6 I0 (e^x - 1). The leakage element also rectifies long well lobes.
     - Erodes margin
     - Not done yet. The toggle and toggle_mc benches still drive the chains in antiphase, and the leakage element is the one-sided lvt device.
     - signoff/pending ``toggle_in_phase``
   * - G1
     - r0_pwell_20f was 1.68 ns at ss on the schematic, and extraction usually adds 10 % to 20 %.
     - Erodes margin
     - Not met yet. With the keeper mirrored from idle sense devices and a 2/0.25 sense device, r0_pwell_20f is 1.82 ns at ss. A coupled INV1 gate, as on the n-well side, is the next step.
     - ``r0_pwell_20f``; signoff/pending ``pwell_margin``
   * - G2
     - The pending row wells_diode and the failure note on floating wells said that the kit's well diodes carry no DC current. They do conduct forward: the review's probe found a 21.75 um² pw2dn at 0.70 V carrying about 30 uA at tt.
     - Record
     - The row and the note are corrected to keep only what is true: pd2nw stands in for the n-well to substrate junction. An operating point of a 21.75 um² pw2dn fed from 1 V through 10 kohm gives 0.70 V and 30 uA at tt. The real cause of the first circuit's power-up stop is not found. With the repaired circuit the powerup bench's 1 us ramp ran to 100 us without the 1 Mohm bleeds at tt, ss and ff, but the 1 ms ramp and the system bench were not tried without them, so the bleeds stay.
     - signoff/pending ``wells_diode`` and ``powerup_bleeds``
   * - A2
     - The first circuit's n-well tail did not flag 20 fC at tt, and both tails flagged with no strike at ff (F1, F2).
     - Blocks rows
     - The n-well tail is rebuilt as F1 describes, both keepers copy idle sense devices (F2), the n-well sense device takes its body from NB, and the bias needs 60 us to settle at ss, so the pin table now holds RST 60 us after VDD is in range. Checked against R1 to R8, C1 to C4 and F1 to F5 by the strike, toggle, rearm, powerup and system benches at tt, ss and ff.
     - ``function_typical``, ``function_corners``, ``powerup_release``, ``toggle_quiet``
