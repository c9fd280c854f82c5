# Design failures

Each entry is a failure met while the circuit was built, with its cause and the fix. Delays come from `make strike` runs at the corner named (schematic, tt unless stated), and node voltages from the same deck with more nodes saved, which `make strike PROBE=...` now does. Idle currents come from a 200 us idle transient of ringwell_core with its wells tied through 150 kohm. That transient, the diode operating point and the power-up runs without bleeds below were made outside the repository's commands, and no script for them is kept.

## Gate-on-well sense moved HEAD by 30 mV
The published topology, a body-tied nfet_01v8_lvt of 4 um with its gate on PB and six drains on HEADN, moved HEADN by 20 to 30 mV for a 20 fC strike at tt and never flagged. The well excursion was only 0.26 V, and at that gate voltage the device gives tens of nanoamperes, while six drains put about 25 fF on HEAD. The body tie also coupled HEAD upwards by 14 mV through the drain junction at the moment of the strike.

Fix: the sense gate is biased at VBN or VBP from a replica in the tail, so every sense device idles at a known current set by the bias, and the well reaches the gate through a 32 fF MIM capacitor. The excursion then multiplies a current that is already tens of nanoamperes.

## Long thin tie hung 22 fF on the well
MT0 as nfet_01v8 0.42/16 put about 22 fF of channel on PB (75 fF in all against 39 fF for the chain's own well), which cut the 20 fC excursion to 0.26 V.

Fix: thick-oxide ties (nfet_g5v0d10v5 0.42/4, pfet_g5v0d10v5 0.42/1.5) reach the same 85 to 240 kohm with a fraction of the gate area. The 20 fC excursion rose to 0.35 V (PB, tt).

## Two kit well diodes in parallel stalled the transient
The chain's p-well diode and the head's sense-well diode, both parasitic__diode_pw2dn from PB to VDD, stopped every strike run with "timestep too small" soon after RST was released. Each card carries a series resistance near 1e-11 ohm, and two in parallel leave the matrix close to singular.

Fix: each chain's well reaches its pin through a 20 ohm route resistor in tb/load.sp, which is also the estimate of that metal route.

## Bench defaults overrode the row parameters
signoff writes the row parameters ahead of the deck, and ngspice keeps the last definition, so the deck's own `.param hit=1` sent every hit=6 run to chain 1 (well_peak_v = 0).

Fix: the benches define no row parameter. `make strike` writes them ahead of the deck in the same way.

## Leakage resistor could not hold the sense gate
A standard-Vt nfet 0.42/1 with its gate at VBN left the sense gate 0.12 V below VBN, and the pfet version left the p-head's gate at VDD, so the sense devices idled far below their design current. The device conducts femtoamperes at Vgs = 0, which the default gmin of 1e-12 S on every junction swamps.

Fix: lvt devices for XRB, and `gmin=1e-15` in every simulation (kit.py and signoff/ringwell.toml). The gates then sit within 3 mV of the bias.

## lvt n-well sense leaked past the bias at ff
With pfet_01v8_lvt 4/0.35 sense devices and a 32 um replica, VBP sat 10 mV below VDD at ff, where the replica's drain is too low to saturate. The six sense devices, at full drain voltage, then leaked about 6 uA into HEADP and raised FLAG with no strike.

Fix: a 0.5 um channel for the n-well sense device and its replica, whose drain-induced gain is small, and a replica narrow enough to run well above its leakage.

## Long INV1 device loaded HEAD
Drawing INV1's weak device as 0.42/8 with its gate on HEAD added about 30 fF to HEAD and slowed both tails.

Fix: a minimum device on HEAD, starved by a long series device whose gate is at a rail.

## N-well tail's INV1 needed HEADP at 0.35 V
An nfet_01v8_lvt on HEADP, even body-tied, needed HEADP near 0.35 V to pull DETB down, and HEADP stalled at 0.3 V with 2 uA from the struck head.

Fix: HEADP is sunk by a diode-connected nfet_01v8_lvt, and INV1's nfet mirrors the heads' current onto DETB against a thick-pfet keeper. HEADP then moves by decades of current, and the n-well side flagged 20 fC at tt in 7.1 ns before the changes below.

## Sense gate lost its bias at ss
At ss the leakage resistor conducts less than the simulator's gmin, so the sense gates rested 0.1 V from the bias and at -40 C the p-well side missed 20 fC. After a power-up the gates took milliseconds to settle, and FLAG rose after an early release.

Fix: a switch in each head connects the gate to its bias while the tail is disarmed. The p-well side then flags 20 fC in 1.68 ns at ss.

## Idle n-well heads tripped their tail
With the gate refresh, each n-well sense device idles near 43 nA at tt, 3.4 times its share of the bias, because of the drain-voltage difference from its replica. Six of them matched the keeper on DETB, and FLAG rose 50 to 400 ns after release with no strike, also with the keeper doubled, because INV2's pull-up then leaked into HEADP.

Fix: a 0.42:1 mirror onto DETB and an hvt pull-up in INV2 kept that tail quiet for 1 us at tt, but the n-well side then missed 20 fC within 20 ns at tt and ss. The repaired tail (below) removed the mirror and copies its keeper from idle sense devices.

## Longer sense channels starved detection
Both sides idle at several times their share of the bias (about 1.5 times on the p-well side and 3 to 8 times on the n-well side at ff), because the sense drains sit near the rails while the replicas' drains sit at VBN and VBP, and at ff the six idle heads then trip both tails within 300 ns of release. Sense devices of 1/0.5 (n) and 1/1 (p) with replicas of the same length cut the excess to 1.3 to 2.3 times and kept both tails quiet for 600 ns at every corner, but 20 fC then missed at tt on both sides. With the keeper margins reduced to restore detection, the idle tails tripped again at tt and ff.

Fix: each keeper is now mirrored from three idle sense devices whose drains sit near HEAD's rest level, so the keeper carries the heads' own drain-induced gain (see "Short-channel dummies read low" below for the p-well side).

## Floating load p-wells stopped the power-up ramps
Without the well bleeds the powerup bench stops with "Timestep too small ... trouble with node vdd#branch". It stops on the 1 ms ramp at every corner (tt 7.8 us, ss 5.2 us, ff 4.4 us) and on the 1 us ramp at ss and ff (0.14 us). At the stop the load's p-wells (xchK.pbi, and pbK behind RWPB) sit well above VDD: 0.44 V to 0.46 V at a 0.20 V supply on the 1 us ramp at ss, and 0.26 V at a 7.6 mV supply on the 1 ms ramp at tt. A circuit fed from 7.6 mV cannot hold a node at 0.26 V, so the stop is numerical. The p-wells grow about threefold each time the solver doubles its step, until XDPW conducts against the low supply. An earlier version of this note blamed the kit's well diodes for carrying no DC current, which was wrong: a 21.75 um² pw2dn fed from 1 V through 10 kohm sits at 0.70 V with 30 uA at tt.

The growth needs three parts of tb/load.sp: the chain's nfets with their bodies on the floating p-well, the 20 ohm route RWPB, and XDPW. One load chain with its input grounded stops the same way with no sensor present. Without XDPW the run completes, but the p-well still climbs to 0.17 V. With RWPB at 0.2 ohm or 2 kohm, or with the pfets alone, the wells stay below 0.3 mV. Steps of at most 10 ns keep the whole bench's wells within 0.12 mV over the 1 ms ramp at tt, with FLAG peaking at 0.047 V as with the bleeds, but the run takes about 4 minutes. Steps of 30 ns and more fail, as do trapezoidal integration, first-order gear, gmin of 1e-12 S, a charge tolerance of 1e-16 C or 1e-18 C, and rshunt of 1e12 ohm. The system bench steps at 10 ns through its ramp. Without its clamps it runs at tt, ss and ff with the schematic core, but stops at 0.16 us at ss with the extracted core.

Fix: the bleeds stay in both benches, and the circuit is unchanged. The minimal cases and the step and option trials were made outside the repository's commands. The runs without bleeds are the powerup and system decks with the bleed block removed.

## Long solver steps latched idle tails
In mismatch samples at tt, the quiescent bench's 1 ms idle run, with steps up to 1 us, raised FLAG about 0.4 us after the release. The same samples held with steps of 10 ns or 1 ns, with gear or trapezoidal integration. Steps of 100 ns and more carried HEADP past its trip.

Fix: false flags and HEAD excursions are read over the first 10 us with steps of at most 10 ns. The 1 ms run is kept for the offset and the current.

## Bias loop short of phase margin under reset
With the tails in reset the six n-well sense gates hang on VBP through their refresh switches, and the n-well bias loop (replica, follower and X) had 34.9 degrees of phase margin at ss against 68.4 at tt (`signoff sim signoff/ringwell.toml bias_loop`). 8.5 x 8.5 um on X gave 41.2 degrees and a three-device follower stack 38.5.

Fix: XCX is 12 x 12 um (about 290 fF), which gives 50.8 degrees at ss under reset and 72.0 at tt. VBN and VBP still settle within 2 % in 41.5 us at ss after a 1 us ramp.

## Well probe read 0 for chain 6
The strike bench's well probe, a B-source summing each well weighted by (hit==k), printed well_peak_v = 0 for every hit=6 run: inside the B-source, hit==6 evaluated false with hit=6. The strike itself, whose amplitudes are brace expressions, landed on chain 6 as intended.

Fix: the selectors are brace-evaluated parameters (h1 to h6, pw0, pw1), which the B-sources multiply.

## Keeper in triode loaded HEADP
The first repaired n-well tail sank HEADP with an nfet keeper of 3/4. At rest HEADP sits a few millivolts above VSS, where the keeper is in deep triode and half its channel, about 50 fF, hangs on HEADP. HEADP reached 0.19 V after a 20 fC strike at tt, and the keeper's diode node KD rose 50 mV with it through the same capacitance.

Fix: a keeper of six 0.42/0.5 fingers, about 3 fF of channel in triode, which leaves HEADP at about 0.3 V/ns after a strike at tt.

## N-well INV1 tripped near 0.7 V at ss
An lvt nfet on HEADP, with a starved pull-up, needed HEADP at about 0.55 V at tt and 0.7 V at ss before DETB moved, and HEADP climbs about 0.3 V/ns. 20 fC flagged in 3.7 ns at ss.

Fix: INV1's gate is coupled from HEADP through 18 fF and rests at a sixteenth of its pull-up current, so DETB falls once HEADP has risen about 0.25 V at every corner. 20 fC then flagged in 1.9 ns at ss.

## INV1's gate was set at the reset level
With the coupled gate refreshed while HEADP was held at 0 V, HEADP rose to its armed rest level after the release, 60 mV to 80 mV higher at ff where six lvt sense devices leak about 1 uA each, and the gate followed. At a rest ratio of 4 that was enough to trip the tail 9 ns after the release with no strike.

Fix: ARMD holds the gate's refresh about 1 ns (ff) to 2 ns (ss) past the release, so the gate is set with HEADP near its rest level, and the rest ratio is 16.

## Short-channel INV1 device broke its mirror ratio
XN1 at 0.15 um, biased from a diode of sixteen such devices, drew about 30 times its share at ff because its drain sits at VDD and the diode's at 0.35 V. DETB drooped and the tail latched after the release with no strike.

Fix: XN1 and its diode are 0.35 um long.

## N-well replica ran in triode
At tt the n-well replica's diode sat at a source-to-gate voltage near 50 mV, below the saturation of a subthreshold device, so it carried a fraction of the current its gate voltage gives the heads, whose drains sit 1.8 V below their sources. Each head idled at 93 nA, 7.6 times its share, and the sensor drew 1.28 uA at tt.

Fix: the replica's drain is held 0.3 V to 0.7 V below VBP by an lvt follower, and the replica has six sense devices. Each head now idles near 26 nA at tt.

## lvt INV2 pull-up leaked at ff
An lvt pfet in the n-well tail's INV2, tried for an earlier turn-on, conducted into HEADP once DETB drooped 0.15 V at ff, which lifted HEADP and closed the loop 40 ns after the release with no strike.

Fix: INV2's pull-up stays pfet_01v8 1/0.15.

## Short-channel dummies read low
On the p-well side the keeper's dummies at 0.15 um carried a third of a head's idle current, because their drains sit about 0.5 V below the heads' at VDD, so the keeper fell below the six idle heads.

Fix: the p-well sense device, its replica and its dummies are 2/0.25, whose drain-induced gain is about half that of 0.15 um, and the keeper diode is an lvt pfet, which puts the dummies' drains nearer VDD.

## Body-tied sense device's own well
Tying the n-well sense device's body to NB halved the flag delay at tt, but its own n-well, wired to NB, adds about 5 fF through the kit's sidewall capacitance, and the first estimate of 5.6 um² and 11.3 um cost 0.5 ns at tt.

Fix: the sense device is drawn in two fingers, whose well is about 4.6 um² and 8.6 um, and whose shared drain puts less on HEADP.

## Bias unsettled 9 us after power-up
With the bias currents cut for the idle current row, the sense bias charges the twelve sense gates and their coupling capacitors through the refresh switches in about 10 us at tt and 40 us at ss. After a 9 us hold, VBN sat at 0.33 V against 0.49 V at ss, and the system bench missed two 20 fC p-well strikes.

Fix: the pin table holds RST 60 us after VDD is in range, and the powerup and system benches release it then.

## N-well keeper mirror mismatch at ff
With the n-well keeper at six times a single lvt 0.42/0.5 diode, 3 of 80 mismatch samples of the toggle_mc bench at ff latched within 40 ns of the release with no strike. In those samples the mirror gave the keeper little more than the idle heads' current, so HEADP rested near 0.15 V, close to the keeper's saturation, and INV1's coupled gate followed it up after its refresh had ended.

Fix: the keeper is eight times its diode, and none of the 80 samples latched.

## Idle gates below their bias hid the idle current
The refresh switches' charge left each p-well sense gate 5 mV to 11 mV below VBN at the release, and the leak takes milliseconds to clear it, so the quiescent bench read the idle current of heads biased below VBN (0.47 uA at tt). With switch-charge dummies the gates sit within 6 mV of VBN and the sensor drew 0.53 uA at tt (`signoff sim signoff/ringwell.toml quiescent` on the working tree ahead of commit b5cbbf8).

Fix: the p-well bias stack grew from eight to ten thick devices (23 nA at tt), and the schematic sensor draws 0.48 uA at tt. That figure came from a 300 us idle run with the device currents saved, made outside the repository's commands on commit b5cbbf8. With the drawn core the quiescent bench reads 0.53 uA at tt (`.ci/run` on commit 82fce86), so sensor_current is open again.

## pfet dummy on VBP leaked at ff
A pfet dummy on VBP (2.52/0.15, gate ARMB) cancelled the n-well refresh switches' charge at tt and ss, but at ff it slowed the 20 fC n-well strike from 1.18 ns to 1.81 ns, with VBP at 1.977 V at the strike. A lower VBP strengthens the n-well keeper, which is mirrored from it. Whether the dummy's channel or its gate pulls VBP was not isolated. A 1 x 1 um MIM from ARMB over-compensated by 15 mV (tt) to 45 mV (ss).

Fix: none yet. The dummy is out, VBP sits 39 mV (tt) and 17 mV (ss) above its settled level 9 ns after the release, and signoff/pending keeps ``switch_charge`` open for it.

## Symmetric gate leak lost the gate at ss
Two lvt devices in series, each gated from their middle node, leak symmetrically, which removes the rectification of toggling wells. At ss and -40 C each conducts only its zero-Vgs leakage of a few femtoamperes toward VBN, and in an operating point the p-well gate settled 0.46 V below VBN. What sinks the gate was not identified; lowering gmin from 1e-15 S to 1e-18 S did not raise it.

Fix: the one-sided lvt device stays. The in-phase toggle benches stay quiet at ff with it (toggle_quiet), and signoff/pending keeps the symmetric element open under ``toggle_in_phase``.

## In-phase toggling flagged two mismatch samples
With all six chains toggling in phase, 2 of 40 samples of `make mc` (draw seed 1, samples 10003 and 10013) flagged at ff on the p-well side in both ranges, with the p-well keeper at six times its diode.

Fix: the p-well keeper is eight times its diode, as on the n-well side.

## Drawn core's wiring slowed every strike
The first drawn core took every net, head-local ones included, through global metal-2 channels. Extracted, HEADN and HEADP carried 20 fF and 24 fF of wiring against the 5 fF estimate, each sense gate 6.6 fF to 9.1 fF and each well pin 7 fF to 11 fF, and no 20 fC strike flagged within 20 ns at tt or ss (4.9 ns at ff on the p-well side). Removing any one group's wiring from the extracted netlist did not restore it, and removing all three did (0.95 ns at tt). The circuit is this sensitive because the struck head's current grows exponentially with its gate swing, which every femtofarad on the gate or the well divides, and because the latch nodes sat on a long route.

Fix, in part: the heads were redrawn as compact cells with their gate, well and tie nets routed inside, the heads stand in two groups of three on either side of their tail's HEAD devices, and each tail buffers its latch node (LAT) locally before the long route to the output stage, which took DETB from 24.7 fF to 3.5 fF. The n-well strike at tt went from no flag to 6.40 ns (`.ci/run` on a clean clone of commit 82fce86), but core_r0_20f is still missed (doc/sizing.md, drawn core).

## Larger coupling capacitors outgrew the bias
Coupling capacitors of 6 x 6 um in every head (and XCS at 5 x 5 um) passed more of each well's excursion and flagged every 20 fC strike of the drawn core, but the bias then had to charge six 72 fF gates per tail through the refresh switches: VBN took 77.9 us to settle at ss against the 60 us reset hold, the n-well bias loop fell to 41.3 degrees under reset at ss, and 1 of 40 idle mismatch samples flagged at tt (doc/sizing.md, L5).

Fix: none kept. The heads keep 4 x 4 um, and the attempt is recorded with its figures.

## Still open
- The n-well side of the comparing heads misses 2 ns at tt and ss once drawn (doc/sizing.md).

## Model read the well 36 % fast at ss
The first model forced the well with a source to take its capacitance and tie current, and drove that RC with the strike. At ss, 50 fC in range 0 on the p-well gave 0.65 ns against 1.09 ns on the strike bench, with a well peak of 0.83 V against 0.57 V. The strike source takes its charge from the struck drain as well. With the drain added, the model shows it running 0.7 V below ground at ss, where the inverter that drives it is weakest, until its junction to the well opens and returns charge. The strike bench's drain itself was not probed.

Fix: the model carries the struck drain as a second node with its driver's current and its junction to the well, both from a drain sweep in which the well is held by its own source. The well peak became 0.566 V and the delay 1.105 ns at ss. These runs of ringwell/characterise.py were made outside sign-off on the netlists that `signoff sim` writes.

## Model read the n-well sense 20 % low at ff
A 40 ns ramp of the well gave a sense current 20 % below what the same head carries during a 50 fC strike at ff, read with HEADP held in both runs. The n-well delay at 50 fC came out 27 % slow. The cause was not isolated. A ramp as short as a strike removed most of the difference, which points at the sense gate losing charge toward VBP over 40 ns at 85 C.

Fix: the sense ramp lasts 2 ns, and its displacement current is taken off as the step at its start. The error at ff fell to 8.4 %.

## The n-well tail showed no trip at DC
A DC sweep of HEADP never turned the n-well tail: DETB stayed high from HEADP's rest to 1.8 V at tt, because the tail's first stage sees HEADP only through XCS. The keeper curve then had no trip and no regeneration, and at ff it read 12 uA to 20 uA of pull-down from 0.1 V to 0.6 V above rest. Before that, the DC runs had also held RST high from the operating point, so the reset device set the curve.

Fix: the DC runs hold RST low, and the keeper is read on a staircase of HEAD levels in a transient after the release, with the trip taken on a slow ramp. At ff the staircase reads 6.5 uA to 13 uA up to the trip at 0.22 V, where the idle n-well heads draw 1.4 uA (keeper bench, idle_p_na). The model uses that curve, and the tail's current steps start 1.2 times above its peak.

## A fixed output delay made 50 fC 78 % slow
The tail was first fitted as t = Qf / (I - Ik) + t_out over current steps up to 10 uA, which gave t_out of 0.7 ns. A 50 fC strike drives about 100 uA, under which the latch turns in a fraction of that, and the model gave 1.01 ns against 0.57 ns (tt, pol n).

Fix: the tail takes its capacitance, trip and keeper curve from their own runs, the steps reach the largest sense current, and the time past the trip follows the overdrive as sqrt(2 Ch R / I). The fit leaves 0.1 % to 3.6 % on the steps past the lowest two at tt and ss (0.1 % to 11 % with them). At ff the n-well side, whose keeper is strong, fits to 4 % to 19 % and 64 % on the step nearest the keeper (block runs of `make map`).

## Rebuilt layouts differed from the signed-off one
The datasheet marked its sign-off run as changed after `make map`, because the GDS that `make map` drew again differed from the one the run had recorded. gdstk stamps each file with the time it is written, and layout/core.py placed the two supply labels in the order of a Python set, which follows the interpreter's hash seed. The geometry was the same.

Fix: the GDS carries a fixed timestamp and the supplies are taken in sorted order, so every build of the same sources gives the same file (five hash seeds gave one file).

## Strike bench undersampled the strike
The strike bench ran with a 20 ps maximum step, which samples the strike's 10 ps rise in one or two steps. At tt the well excursion read 3 % low and the p-well flag delay of the old drawn core 17 % long against 5 ps steps with breakpoints every 2 ps over the strike (2.685 ns against 2.287 ns, runs outside the repository's commands on the extracted netlist of signoff's strike run).

Fix: the strike bench places breakpoints every twentieth of tf over the first three tf of the strike and every fifth over the next three, and lets the step grow to 100 ps elsewhere. The same case then reads 2.279 ns in 696 steps in place of 1624. The rearm bench does the same over both of its strikes.

## Kit expansion took most of each run
ngspice spent 5.2 s of a 7.8 s strike run expanding the kit's device subcircuits, once per run. `set skywaterpdk` in the sign-off configurations' start-up lines brings that to 0.9 s, with the same delays to the last printed digit on the p-well and n-well strikes tried (one strike each at tt, outside the repository's commands).

## The model bench read a changed strike deck
A model run started before the strike bench moved its netlist to tb/strike_common.sp read the new deck with the old code and stopped at the strike comparison. Its block runs had already saved their parameters, from which `make timing` wrote the controller's pin timing.

## SNB rose only once SN was near 0.4 V
The first p-well head used a standard-Vt inverter pfet, whose trip at ss and -40 C sat near 0.4 V, so SN had to fall 1 V before the driver turned on (2.40 ns at ss for 20 fC).

Fix: an lvt pfet 0.84/0.35 over a minimum nfet puts the trip near 0.8 V at ss.

## Short sense channel raised the idle current
The p-well sense device at L 0.15 (for its gate charge) idled 3.6 times higher at tt through its drain-induced gain, since SN rests at VDD while the old replica's drain sat at VBN.

Fix: the replica is six sense units, so each head idles at a sixth of IB with the same drain-induced gain in replica and head.

## Keeper ratio moved with the keeper's width
A 0.84 um keeper against a 0.42 um reference diode unit gave a different keeper ratio at each corner through the narrow-width effect.

Fix: keeper and diode units share one width and length (lvt 0.42/0.5).

## N-well head stalled below its inverter's trip
In the first n-well head the inverter tripped near 0.7 V at tt, and SP stopped at 0.71 V against the keeper, so SPB fell only to 0.98 V and nothing flagged. At ff the idle sense devices leak about 0.8 uA each, a struck one reaches about 12 uA, and the keeper met it at SP 0.69 V, below the trip.

Fix: a ratioed inverter, a weak always-on pull-up (0.42/4) with a pfet on ARM that restores SPB at reset, so SP carries one gate and the trip sits near 0.6 V at ss and 0.55 V at ff.

## Cascode gate set from the replica closed the cascodes
VCP taken from the replica's drain rose to VDD at ff, where the replica leaks past IB, and turned every cascode off. A follower below VBP left VCP at 0.66 V at ss, where the sense drain rose to 1.25 V and the sense device ran out of drain voltage.

Fix: VCP comes from two lvt pfet diodes below VDD, sunk by two 0.42/8 nfets in series on VKP.

## Cascode dead time and low strike current at ss
The strike pulls the n-well sense drain down about 0.13 V through its junction to NB and its gate overlap, which turns the cascode off, so for 0.5 ns to 0.66 ns at ss the sense current only recharges that drain before SP starts to rise. Behind the cascode the struck device also loses the drain-induced gain that K1's probe had, and peaked at 2 to 2.7 uA in place of 5.7 uA.

Fix, in part: the replica is two sense devices wide, so each head idles at half of IB (5.5 nA in place of 1.8 nA at ss), and the peak rose to 3.7 uA. r0_nwell_20f still misses at ss (doc/sizing.md), and the idle current costs the tt budget one for one.

## Fewer keeper reference copies lost the ff flag
With one reference copy in place of three on the n-well side (to save about 56 nA at tt), the 20 fC n-well strike no longer flagged at ff. The cause was not isolated. Three copies are kept.

## Output driver leaked FLAG up at low supply
Below about 0.35 V the standard-Vt 6 um pull-up of the output driver leaked more than the 1 um pull-down conducted, so FLAG followed VDD on the 1 ms ramp at ff (0.275 V on the old drawn core). On the 1 us ramp at ss nothing resolves below about 0.9 V, and FLAG follows VDD through the pull-up's drain junction and overlap.

Fix: an hvt 8/0.15 pull-up in four fingers, an lvt 2/0.15 pull-down, and an lvt 1/0.35 device holding FLAGB high while ARM is undefined. powerup_low reads 0.061 V at ss with every cell extracted.

## Probes of DET and DETB inside the core
DET and DETB are ports of ringwell_core, so their nodes are xdut.det and xdut.detb, and a probe of xdut.xcore.det stopped the write of the record.

## Arming lines took 15 ns to switch at ss
The drawn ARM and ARMB carry about 190 fF and 155 fF, 41 fF of it between the two lines, and the inputs drove ARM from two 1.68 um pfets in series and ARMB from a 0.84/0.42 inverter. At ss ARM took about 15 ns to rise after RST fell, ARMB first rose to 1.57 V on the coupling and fell only 9 ns later, and a 2 ns reset pulse took ARM no lower than 0.56 V, so no head or tail was reset. This is why the rearm bench's p-well strike at ss printed its whole window. The slow release also left the p-well sense gates about 8 mV above their bias at the strike (probe of the strike bench, extracted core, commit 48c8ab5).

Fix: A0 = EN and not RST from a small gate, a predriver, and an 8/4 um inverter each for ARM and ARMB. The rearm bench at ss now clears FLAG in 1.52 ns and flags the p-well strike 1.71 ns after it (`signoff sim signoff/ringwell.toml rearm --corner ss`, commit 2e602c3). The far p-well head's 20 fC flag at ss went from 1.93 ns to 2.00 ns. With the slow release its sense gate had started about 4 mV above its bias (8 mV on chain 1), and ARMB's route also moved off PB5 in a later drawing, so the share of each was not isolated; the p-well INV1 pull-up of lvt 3/0.35 brought it to 1.92 ns.

## The n-well sense drain was routed on the channels
Only a head's gate, SN, SNB, SP and SPB were joined inside the head, so each n-well sense drain went down to a metal-2 channel track and back up to its cascode, 4.9 fF of wiring, 2.6 fF of it to VDD. The drain must rise about 0.3 V before the cascode passes the strike's current, and at ss this took about 0.7 ns before SP moved.

Fix: the drain is joined in li beside its row, with the cascode mirrored so its source faces the sense device, 0.8 fF (`signoff sim signoff/ringwell_core.toml strike` on the working tree of commit 0cf38d8 without its keeper change). The n-well flag at ss went from 4.02 ns to 3.51 ns.

## No n-well flag at ff once drawn
At ff the idle n-well sense device is near its threshold, since the bias sits at the lvt device's zero-Vgs leakage, and each head idles at about 0.54 uA. The struck device reached only 14 times that, 7.6 uA, against a keeper of 12 times, so SP stopped at 0.42 V below its inverter's trip (current probe of the extracted core, outside the repository's commands).

Fix: each n-well keeper is one 0.42/1 unit against a reference diode of three units in series, nine times the idle current by ratio and 8.5 to 9.4 times as measured (keeper bench, tt, ss and ff). The n-well 20 fC strike flags in 1.52 ns at ff, and the smaller keeper also took 0.26 ns off at ss. mc_false_flags (0 of 80 at ff) and idle_mc (0 of 40 at tt) stay met.

## A feedback pfet on SP slowed the n-well head
A 0.42/0.15 pfet from VDD onto SP, gated by SPB, was tried to make the n-well head regenerate once SPB fell. Its drain and the longer SP strap added about 0.6 fF to SP, and the n-well strike at ss went from 4.02 ns to 4.41 ns. It was not kept.

## The p-well bias took 68 us to settle at ss
Under reset VBN carries the replica, the reference and the six sense gates behind their refresh switches, about 0.54 pF at ss, and the ten-stack's 4.3 nA took 59 us to bring it to its level after the 1 us ramp. VKN, fed by a reference that was still off, rose to 1.02 V against its 0.87 V level and settled last, at 68.3 us, against the 60 us reset hold. A 6 x 6 um capacitor on VKN gave 73.9 us (a powerup run on the working tree ahead of commit 3073132), and the 3 x 3 um one kept there 68.6 us (CI run of commit 3073132).

Fix: a start-up kick on VBN (doc/sizing.md, P-well bias start-up). VBN settles in 0.93 us and VKN in 3.9 us at ss, and the row is set by VCP at 34.8 us (`signoff sim signoff/ringwell.toml powerup --corner ss`, commit 46a4ce1).

## The release lifted VKN and weakened every p-well keeper
With the arming lines switching within 1 ns (ARM rises 10 % to 90 % in 0.8 ns and ARMB falls in 0.27 ns at ss, strike bench of the extracted core, commit d38ba7c), ARM's rise lifted VKN by 82 mV over 2.1 fF of drawn route against about 67 fF on VKN, and VKN took microseconds to return. Every p-well keeper then kept about a seventh of its current, VBN also fell 17 mV, and at ff the weakest head's SN sank 111 mV below VDD while armed, against the 99 mV of sn_excursion (4 of 80 samples over on commit 9eb7f57; probe of sample 29 on commit 2e602c3).

Fix: XCK is 6 x 6 um, and the worst SN moves 73.0 mV (doc/sizing.md, SN excursion at ff). A second keeper unit also met the row but doubled every keeper.

## P-well sense gates sagged once armed at 85 C
Once RST was released each p-well sense gate floated on XRB, which carries about 0.4 pA at ss, 1.2 pA at tt and 6.9 pA at ff at zero Vgs and 85 C, its own drain junction included. The n+ junctions of XRB, XSW and XSWD on the gate, reverse biased by VBN against the substrate, leaked about 1.45 pA at 85 C at every corner (operating points of the devices alone, outside the repository's commands). Over about 10 ms the gate settled where XRB's reverse conduction matched that leakage: 42 mV to 48 mV below VBN at tt, 114 mV to 123 mV at ss and 9 mV to 10 mV at ff (`signoff sim signoff/ringwell.toml strike_armed`, armed operating point of the drawn sensor, commit c6957d4 with the armed bench added). The idle sense current fell with the sag and its keeper did not, so 20 fC in range 0 raised no flag at tt and ss, and 50 fC in range 1 none at ss and 1.4 V. The strike benches struck 9 ns after the release, before any sag, and no locked corner is hot and slow.

Fix: XRB, XSW and XSWD sit in an isolated p-well on VBN inside a deep n-well, so every junction on the gate rests at zero bias. The armed gate now sits within 0.01 mV of VBN at 85 C (same bench), and the p-well heads and tail alone hold it within 0.45 mV at -40 C, 27 C and 85 C and both supply ends at every corner, against 5.7 mV to 190 mV before (`signoff sim signoff/ringwell.toml hold` on the tree of commit f253c3b and of its parent, schematic; at -40 C the old figure is mostly the solver's gmin across the reverse-biased junctions). 50 fC in range 1 then flags within 1.61 ns armed at 85 C. 20 fC in range 0 still takes up to 7.9 ns, and at ss and 1.98 V raises no flag, because a sense gate at its bias gains too little on its keeper at 85 C. The operating point of the whole sensor does not converge below 85 C at some corners, so the armed strike rows are held at 85 C, and the armed bench fails a run whose operating point came from ngspice's transient ramp.

## P-well strikes were slow at 85 C off the ff corner
Just after release at 85 C, 20 fC in range 0 on a p-well flagged in up to 4.53 ns at tt and 5.56 ns at ss at 1.4 V, 2.79 ns at ss and 1.98 V and 2.16 ns at ff and 1.4 V, and the strike after a 2 ns reset took up to 11.7 ns (ff, 1.4 V) (`signoff sim signoff/ringwell.toml strike rearm`, commit c6957d4). The struck sense device idles in weak inversion and gains e-fold per n kT/q of gate swing, a fifth less per volt at 85 C than at 27 C, and at 1.4 V the thick-oxide IB stack left each head a third of its 1.8 V idle current. The one hot locked corner is ff at 1.98 V, where the flag took 1.41 ns.

Fix, in part: the sense device sits in an isolated p-well tied to PB, so the excursion drives its body as well as its gate, and the replica is four sense units, so each head idles at IB/4. At 1.98 V every point now flags within 1.79 ns, and at 1.4 V ff meets, tt misses by up to 0.32 ns on chain 6 and ss by up to 1.24 ns (doc/sizing.md, P-well heads at 85 C). The remaining loss at 1.4 V is the IB stack's dependence on the supply.

## The reset stopped clearing the p-well latch at ss
With the deep n-wells and their keep-out the head rows stand further apart, HEADN carried 43.7 fF of wiring in place of 39.9 fF (`signoff extract signoff/ringwell_core.toml ringwell_core`), and the 1/0.15 reset device lifted it only to 1.02 V within the 2 ns pulse at ss, short of INV1's trip, so DET stayed high (probe of the rearm bench's deck at ss) and the rearm bench read its whole window for reset_clear (`signoff run signoff/ringwell.toml --only spec` on the working tree with the body-tied sense device).

Fix: the reset device is 2/0.15. reset_clear reads 1.54 ns at ss.

## The release lifted VKN further
The same drawing put 3.1 fF between ARM and VKN in place of 2.1 fF. With every keeper weakened by the release, the weakest head's SN sank 164 mV at ff with the 6 x 6 um capacitor (12 of 80 samples over the 99 mV of sn_excursion) and 110 mV with an 8 x 8 um one (4 of 80; same run with each capacitor). With 8 x 8 um ARM's rise still lifted VKN by about 50 mV (probe of sample 17 of toggle_mc at ff).

Fix: XCK is 12 x 12 um. sn_excursion reads at most 78 mV, and 57 mV once each head idles at IB/4 (the same run after each change). bias_settle stays at 33 us at ss.

## The keeper bench pulled VBN through the hold devices' p-well
The keeper bench turns head 0's sense device off by forcing its gate. Forced to 0 V, the gate sat 0.44 V below the hold devices' p-well on VBN, which forward biased it and turned XRB on, so VBN fell 29 mV, VKN rose 42 mV (probe of the keeper bench's deck at ss) and keeper_ratio_n read 3.9 at ss. No armed state puts the gate there.

Fix: the gate is forced 0.25 V below VBN, which leaves under a hundredth of the idle sense current, and VBN is held at its armed level for that run. keeper_ratio_n reads 8.95, 11.27 and 12.99 at ss, tt and ff (`signoff sim signoff/ringwell.toml keeper`).
