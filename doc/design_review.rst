Design review
=============

The plan was reviewed before design by reviewers who had no part in it, working concrete cases by hand. A second reading of the plan added cases C1 to C4. The table keeps each failing case, how serious it is, what was done, and the test or run that covers it. A1 records the one change of architecture made since, which was checked against the same cases.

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
     - Each sense device idles at a current set by its tail's bias, far above its leakage, and the keeper is a copy of the device that sets that bias, so their ratio is set by geometry. The sense devices' drains sit near the rails while the replicas' do not, and at ff the idle heads then carry enough more than their share to trip both tails with no strike. That case is open in signoff/pending.
     - quiescent bench, ``toggle_quiet`` and ``mc_false_flags`` (unmet), ``powerup_release``
   * - R4
     - A range-1 tie near the strike's decay time leaves 50 fC with too little sense charge at ss.
     - Blocks rows
     - tau1 was chosen from the measured sweep, about 0.2 ns on the p-well and 0.35 ns on the n-well side at tt. 10 fC stays silent at every corner, but 50 fC misses at ss on the p-well side and at tt and ff on the n-well side, so those two rows stay in signoff/pending.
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
     - Sense gates are biased from a replica in the tail (VBN, VBP) through a leakage resistor and refreshed by a switch while the tail is disarmed, and the well reaches the gate through a 32 fF MIM capacitor. The heads gained a bias pin and an arming pin. The n-well tail sinks HEADP in a diode and mirrors its current onto DETB.
     - strike bench at tt, doc/failures.md
   * - C1
     - A keeper bias that starts weak lets HEADN drift to trip after a cold power-up with RST released early, and no bench looks there.
     - Blocks a row
     - The keepers are thick-oxide current sources that conduct as soon as VDD is up, so no leakage-biased mirror has to settle. The sense bias charges the heads' gates through the refresh switches in about 2 us at ss, so the pin table requires RST held 9 us after power-up. The powerup bench releases RST at that time and watches FLAG for 2 ms. It stays low at tt and ss, and rises at ff through the idle false flag that toggle_quiet also shows, so the row is open.
     - ``powerup_release`` (own row), signoff/pending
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
