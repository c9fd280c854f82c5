# Design failures

Each entry is a failure met while the first circuit was built, with its cause and the fix. Figures come from `make strike` runs at the corner named (schematic, tt unless stated).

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

Fix: a 0.42:1 mirror onto DETB and an hvt pull-up in INV2, which keep that tail quiet for 1 us at tt. The n-well side then misses 20 fC within 20 ns at tt and ss, which stays open.

## Longer sense channels starved detection
Both sides idle at several times their share of the bias (about 1.5 times on the p-well side and 3 to 8 times on the n-well side at ff), because the sense drains sit near the rails while the replicas' drains sit at VBN and VBP, and at ff the six idle heads then trip both tails within 300 ns of release. Sense devices of 1/0.5 (n) and 1/1 (p) with replicas of the same length cut the excess to 1.3 to 2.3 times and kept both tails quiet for 600 ns at every corner, but 20 fC then missed at tt on both sides. With the keeper margins reduced to restore detection, the idle tails tripped again at tt and ff.

Fix: none yet. We kept the 2/0.15 and 2/0.5 sense devices, which detect on the p-well side at every corner and false-flag at ff. A replica whose drain is held at the heads' level is the next step.

## Floating wells stopped the power-up ramps
Below the thick ties' threshold the monitored wells float, and the ramp pushed the load's p-wells past VDD (0.56 V at a 0.25 V supply at ss) until ngspice stopped with "timestep too small". The kit's well diodes carry no DC current under its scale option, so nothing clamps a floating well in simulation.

Fix: in the powerup and system benches only, 1 Mohm from each well to its rail holds the wells through the ramp; in the system bench it fades out at 1.02 us, long before the first strike. The circuit itself is unchanged, and the ramp behaviour of a real well stays unverified.

## Well probe read 0 for chain 6
The strike bench's well probe, a B-source summing each well weighted by (hit==k), printed well_peak_v = 0 for every hit=6 run: inside the B-source, hit==6 evaluated false with hit=6. The strike itself, whose amplitudes are brace expressions, landed on chain 6 as intended.

Fix: the selectors are brace-evaluated parameters (h1 to h6, pw0, pw1), which the B-sources multiply.

## Still open
- N-well side detection: 20 fC does not flag within 20 ns at tt or ss. Attempts are in doc/sizing.md.
- False flags at ff: both tails trip within 300 ns of release with no strike, which fails the toggle, mismatch and power-up release rows at ff.
