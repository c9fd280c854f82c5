# Sizing

The heads are sized in charge. A strike of charge Q lifts PB (or pulls NB down) by about Q/C, the sense device, whose gate follows the well through CC, turns that excursion into current on HEAD, and HEAD must move 0.3 V toward the tail's trip within 1.2 ns of a 20 fC strike at ss. The ties set how long the excursion lasts. Every figure below comes from kit simulations at the three locked corners, run on this machine with the command named beside each table. The well, range 0 and range 1 figures are for the heads as drawn in spice/; the HEAD capacitance and sense current figures are for the candidate heads of the earlier sense study.

## Measured data

### Well capacitance

Each well is estimated with kit devices, and the charge is integrated over a 0.45 V swing from rest, so C is the large-signal dQ/dV average, probed at 100 MHz. The components are:

- well: the p-well hole of 14.5 x 1.5 um over the VDD-tied deep n-well (parasitic__diode_pw2dn), and the n-well of 14.2 x 1.7 um in the substrate (parasitic__diode_pd2nw, the kit's n-well to p-well junction, which is what an n-well in the substrate meets; tb/load.sp uses the same card).
- chain junctions: the junctions of the ten inv_2 stages, with areas taken from the kit's inv_2 layout. The sources sit at zero bias, and half the drains are high and half low.
- chain gates: the gate-to-body charge of the same twenty devices, about three quarters of their oxide capacitance.
- head: ringwell_head_n or ringwell_head_p from spice/ as drawn, in range 0 at rest (HEAD at VDD or 0, RNGI low, RNGB high), with VBN or VBP from a DC source at the tail's operating point. It is the current into the head's well pin, which is the difference with and without the head. The head holds MT0, MT1 off, and CC in series with the sense gate.
- route: 20 um of 0.14 um met1 to the head.

The bias comes from the tail's own operating point, armed with HEAD at rest: VBN is 0.444 V, 0.492 V and 0.378 V at tt, ss and ff, and VBP is VDD - 0.021 V, VDD - 0.226 V and VDD - 0.001 V. In the sweep the sense gate sits at its DC level, held by XRB. The head (ramp) column instead ramps the well through the swing in 50 ps and 100 ps, so that the gate follows the well through CC, and removes MT0's conduction by extrapolating to zero ramp time.

From `python3 -m ringwell.wells`, run on this machine (fF). Heads as drawn.

| Well | Corner | Well | Chain junctions | Chain gates | Head | Route | Total | Head (ramp) |
|---|---|---|---|---|---|---|---|---|
| PB | tt | 14.0 | 9.0 | 11.1 | 6.7 | 1.7 | 42.5 | 7.1 |
| PB | ss | 17.3 | 9.9 | 12.1 | 6.1 | 1.7 | 47.1 | 6.5 |
| PB | ff | 11.0 | 7.8 | 10.1 | 6.6 | 1.7 | 37.2 | 6.9 |
| NB | tt | 14.4 | 12.6 | 16.8 | 9.9 | 1.7 | 55.4 | 11.9 |
| NB | ss | 16.8 | 12.9 | 18.5 | 10.0 | 1.7 | 59.8 | 11.6 |
| NB | ff | 12.3 | 12.2 | 15.4 | 11.3 | 1.7 | 52.9 | 13.3 |

Excursion Q/C for the same wells (V). Values above 0.7 V are not reached, because the monitored sources forward-bias and clamp the well near 0.7 V.

| Well | Corner | 10 fC | 20 fC | 50 fC |
|---|---|---|---|---|
| PB | tt | 0.235 | 0.471 | clamps (1.177) |
| PB | ss | 0.212 | 0.425 | clamps (1.062) |
| PB | ff | 0.269 | 0.538 | clamps (1.344) |
| NB | tt | 0.180 | 0.361 | clamps (0.902) |
| NB | ss | 0.167 | 0.334 | clamps (0.836) |
| NB | ff | 0.189 | 0.378 | clamps (0.945) |

The drawn p-well head adds 6.1 fF to 6.7 fF. The drawn n-well head adds 9.9 fF to 11.3 fF, about twice the p-well head's, because its sense device sits in its own n-well wired to NB and its source and drain junctions face NB. The body-tied candidate head of the sense study, with its sense well and a thin 0.42/16 (PB) or 0.42/4 (NB) MT0, added 18 fF to 39 fF, so the totals fall from 64 fF to 80 fF to 35 fF to 53 fF, and a 20 fC strike now moves the wells by 0.33 V to 0.54 V instead of 0.25 V to 0.31 V. The well junction and the chain's gate-to-body charge are now the largest terms. Letting the gate follow adds at most 2.0 fF, under 4 % of any total.

### HEAD capacitance

The drain junction and Cgd of one sense device at rest, averaged over a 0.3 V swing of HEAD from its reset level. Six drains share HEAD, so C_HEAD per um is six times the single-device figure, and the tail adds an estimated 7 fF. Two fingers share one drain strip. The heads in spice/ draw single-finger 2 um sense devices, nfet_01v8 at 0.15 um and pfet_01v8_lvt at 0.5 um, which this table does not cover. From `python3 -m ringwell.tables` (build/tables/head_capacitance.csv), run on this machine.

| Device | Fingers | tt (fF/um) | ss (fF/um) | ff (fF/um) | C_HEAD at ss (fF/um) |
|---|---|---|---|---|---|
| nfet_01v8_lvt | 1 | 0.566 | 0.632 | 0.512 | 3.79 |
| nfet_01v8_lvt | 2 | 0.422 | 0.462 | 0.391 | 2.77 |
| nfet_01v8 | 2 | 0.475 | 0.525 | 0.440 | 3.15 |
| pfet_01v8_lvt | 1 | 0.362 | 0.405 | 0.332 | 2.43 |
| pfet_01v8_lvt | 2 | 0.221 | 0.251 | 0.202 | 1.51 |

C_HEAD is therefore 7 fF plus 2.8 fF/um (N) or 1.5 fF/um (P) of sense width with two fingers.

### Sense current at ss

Drain current per um at |Vds| = 1 V, 1.4 V and -40 C. Gate-driven devices have the body at the source, and body-tied devices have the body at the gate. From `python3 -m ringwell.tables` (build/tables/sense_current.csv), run on this machine (A/um).

| Device | Drive | 0.25 V | 0.30 V | 0.35 V | 0.40 V | 0.45 V | 0.50 V |
|---|---|---|---|---|---|---|---|
| nfet_01v8 | gate | 7.6e-13 | 3.8e-12 | 1.9e-11 | 9.4e-11 | 4.6e-10 | 2.3e-9 |
| nfet_01v8_lvt | gate | 5.1e-12 | 2.7e-11 | 1.4e-10 | 7.2e-10 | 3.7e-9 | 1.8e-8 |
| nfet_01v8_lvt | body | 3.7e-11 | 2.7e-10 | 1.9e-9 | 1.3e-8 | 7.6e-8 | 4.0e-7 |
| pfet_01v8_lvt | gate | 5.0e-10 | 2.3e-9 | 9.7e-9 | 3.5e-8 | 1.0e-7 | 2.7e-7 |
| pfet_01v8_lvt | body | 3.5e-9 | 1.9e-8 | 8.0e-8 | 2.6e-7 | 7.1e-7 | 1.6e-6 |

In the kit's models pfet_01v8_lvt at 0.35 um is the strongest candidate at ss, not the weakest. Its off current is high at the other corners, 2.1 nA/um at tt and 0.26 uA/um at ff (85 C), against 8 pA/um and 1 nA/um for nfet_01v8_lvt (build/tables/off_current.csv).

Sense charge into HEAD within 1.2 ns of a 20 fC strike at ss, for a 4 um candidate sense device on its well with the thin ties of the sense study (range 0 below), gate-on-well or body-tied as in the study, not as drawn. The excursion follows the strike's collected charge and decays with tau0. The HEAD charge needed is six two-finger drains moved 0.3 V. The 7 fF tail adds 2.1 fC and the keeper's share is below 1e-19 C. The shortfall is the ratio of the two per-um figures. From `python3 -m ringwell.size` (build/size/proposed.txt), run on this machine.

| Device | Drive | C well (fF) | Excursion (V) | tau0 (ns) | Current at peak (A/um) | Charge (fC/um) | Needed (fC/um) | Shortfall |
|---|---|---|---|---|---|---|---|---|
| nfet_01v8 | gate | 60.5 | 0.331 | 8.3 | 1.0e-11 | 3.9e-6 | 0.945 | 2.4e5 |
| nfet_01v8_lvt | gate | 60.4 | 0.331 | 8.3 | 7.5e-11 | 2.8e-5 | 0.832 | 3.0e4 |
| nfet_01v8_lvt | body | 74.4 | 0.269 | 10.2 | 7.9e-11 | 3.4e-5 | 0.832 | 2.4e4 |
| pfet_01v8_lvt | gate | 56.7 | 0.353 | 14.3 | 1.0e-8 | 5.9e-3 | 0.453 | 77 |
| pfet_01v8_lvt | body | 67.3 | 0.297 | 16.9 | 1.8e-8 | 1.1e-2 | 0.453 | 43 |

No candidate meets the budget at any width up to 6 um (N) or 12 um (P). Width does not help, because the needed charge grows with the six drains, and the fixed 7 fF only adds to it. On the N side the body tie gains a decade of current but its own well takes 0.06 V of the excursion, so the two N options end within 25% of each other.

### Range 0 ties

R0 is the well's resistance to its rail at rest with MT1 off, taken from the head's conductance at 0 V in the well sweep. tau0 is R0 times the total from the well table. The target is 8 ns at tt and 3 ns to 20 ns at every corner. From `python3 -m ringwell.wells` (the r0_kohm and tau0_ns columns), run on this machine. MT0 as drawn.

| Well | MT0 | R0 tt (kohm) | R0 ss (kohm) | R0 ff (kohm) | tau0 tt (ns) | tau0 ss (ns) | tau0 ff (ns) |
|---|---|---|---|---|---|---|---|
| PB | nfet_g5v0d10v5 0.42/5 | 116.5 | 191.1 | 106.6 | 5.0 | 9.0 | 4.0 |
| NB | pfet_g5v0d10v5 0.42/1.5 | 105.0 | 236.9 | 80.5 | 5.8 | 14.2 | 4.3 |

Both ties stay inside the window and both fall short of 8 ns at tt, since the drawn wells are about half the candidate wells the target was set on.

For the sense study, thin ties were solved for tau0 = 8 ns at tt with the candidate heads, from R0 at |Vgs| = VDD and |Vds| = 10 mV (build/tables/tie_resistance.csv). A 0.42 um nfet_01v8 longer than about 18 um fails its operating point at ss, so ties longer than 16 um are built as stacks. Same command.

| Well | Tie | tau0 tt (ns) | tau0 ss (ns) | tau0 ff (ns) |
|---|---|---|---|---|
| PB | nfet_01v8 0.42/12.0 | 8.0 | 10.2 | 7.4 |
| NB | pfet_01v8 0.42/3.6 | 8.1 | 16.9 | 6.6 |

### Range 1 sweep

A double-exponential strike (tr 10 ps, tf 100 ps) drives the well's kit devices, with the head as drawn in range 0 and biased by its own tail, in parallel with an ideal resistor R = tau1/C. The resistor is ideal in this sweep only. C is the large-signal total from the well table. Peak excursion in V, and time above 0.3 V in ns. From `python3 -m ringwell.tables` (build/tables/range1_sweep.csv), run on this machine.

| Corner | Well | tau1 (ns) | R (kohm) | Peak 10 fC | Peak 20 fC | Peak 50 fC | Above 0.3 V, 20 fC | Above 0.3 V, 50 fC |
|---|---|---|---|---|---|---|---|---|
| ss | PB | 0.1 | 2.1 | 0.08 | 0.16 | 0.39 | 0 | 0.15 |
| ss | PB | 0.3 | 6.4 | 0.12 | 0.25 | 0.60 | 0 | 0.46 |
| ss | PB | 1 | 21.2 | 0.17 | 0.33 | 0.78 | 0.29 | 1.35 |
| ss | NB | 0.1 | 1.7 | 0.06 | 0.12 | 0.31 | 0 | 0.05 |
| ss | NB | 0.3 | 5.0 | 0.10 | 0.20 | 0.47 | 0 | 0.36 |
| ss | NB | 1 | 16.7 | 0.13 | 0.26 | 0.61 | 0 | 1.10 |
| ff | PB | 0.1 | 2.7 | 0.10 | 0.20 | 0.48 | 0 | 0.20 |
| ff | PB | 0.3 | 8.1 | 0.15 | 0.30 | 0.64 | 0.05 | 0.46 |
| ff | PB | 1 | 26.9 | 0.20 | 0.40 | 0.67 | 0.48 | 0.89 |
| ff | NB | 0.1 | 1.9 | 0.07 | 0.14 | 0.34 | 0 | 0.10 |
| ff | NB | 0.3 | 5.7 | 0.11 | 0.22 | 0.51 | 0 | 0.40 |
| ff | NB | 1 | 18.9 | 0.15 | 0.28 | 0.60 | 0 | 0.90 |

At tau1 = 0.1 ns the peak is about 0.37 Q/C. On the drawn wells tau1 = 0.1 ns keeps 10 fC under 0.10 V at both corners, and there 50 fC stays above 0.3 V for only 0.05 ns to 0.20 ns. At 0.3 ns 10 fC stays at or under 0.15 V and 50 fC holds for 0.36 ns to 0.46 ns. At 1 ns 20 fC crosses 0.3 V on PB at both corners. At the study's widths even a minimum-length MT1 gives 0.15 ns (nfet 0.42/0.15) and 0.39 ns (pfet 1/0.15) at ss, not 0.1 ns. The drawn MT1, with R1 from the tie table in parallel with R0, gives tau1 of 0.24, 0.33 and 0.21 ns (PB, nfet 0.42/0.55) and 0.39, 0.84 and 0.32 ns (NB, pfet 1/0.37) at tt, ss and ff (`python3 -m ringwell.size`).

## Design attempts

The rows at ss are the hardest, as the review predicted, and the sense study above bounds them: a gate-on-well device is four to five decades short on the p-well side and 40 to 80 times on the n-well side. Each attempt below was run with `make strike` at the corner named (20 fC, range 0, chain 1, schematic), and the delay is the strike bench's `delay_ns`, whose window of 20 ns means no flag.

### P-well side (r0_pwell_20f, and mc_missed_20f and reset_rearm for that polarity)

| Attempt | Change | tt (ns) | ss (ns) |
|---|---|---|---|
| 1 | Published topology: body-tied nfet_01v8_lvt 4/0.15, gate on PB, thin tie 0.42/16 | 20 (HEADN moved 30 mV) | 20 |
| 2 | Thick tie 0.42/4, sense gate biased at VBN from a 16-fold replica and coupled through 32 fF, sense 4/0.5 | 20 (HEADN stalled at 1.44 V) | 20 |
| 3 | Sense 2/0.15 for a smaller gate, INV1 pull-down starved by a series device | 0.98 | 7.05 |
| 4 | Leakage resistor widened to 1/0.15, tie lengthened to 0.42/5 | 1.02 | 20 (HEADN stalled at 0.91 V) |
| 5 | Gate refreshed to VBN while the tail is disarmed, keeper raised to 3 IB | 1.22 | 1.68 |
| 6 | Keeper mirrored from three idle sense devices at three times the idle heads, replica of four on a 62 nA bias | 1.11 | 1.76 |
| 7 | Sense device, replica and dummies 2/0.25, replica of three on a 31 nA bias, so the idle current fits 0.5 uA | 1.19 | 1.82 |

Attempt 7 is the committed tail. It flags in 1.01 ns at ff and meets 2 ns at all three corners, but not the 1.5 ns that the margin for extraction asks at ss. Attempt 5 met 2 ns at all three corners for chain 1 but flagged with no strike at ff. In attempts 3 and 4 the leakage resistor at -40 C conducted less than the simulator's gmin of 1e-15 S, so the sense gate rested about 0.1 V below VBN. The refresh switch sets the gate at every reset and at power-up, and the resistor only has to hold it while armed. In the first circuit's sign-off run r0_pwell_20f was met at 1.68 ns worst (ss).

### N-well side (r0_nwell_20f, and mc_missed_20f and reset_rearm for that polarity)

| Attempt | Change | tt (ns) | ss (ns) |
|---|---|---|---|
| 1 | Published topology: body-tied pfet_01v8_lvt 4/0.35, gate on NB | 20 (HEADP reached 0.24 V) | 20 |
| 2 | Biased and coupled sense (pfet_01v8 2/0.35), INV1 nfet_01v8_lvt body-tied, pull-up starved 0.42/20 | 20 (HEADP reached 0.3 V) | 20 |
| 3 | Sense pfet_01v8_lvt 2/0.5, HEADP sunk in a diode whose current INV1 mirrors onto DETB | 7.09 | 20 |
| 4 | Leakage resistor widened to 1/0.35 | 5.18 | 11.8 |
| 5 | Gate refresh as on the p-well side | 6.76 | 9.47 |
| 6 | Mirror 0.42:1 onto DETB, INV2 pull-up hvt, because attempt 5 raised FLAG 50 ns after release with no strike at tt | 20 | 20 |
| 7 | Replica of 48 sense devices, mirror 1:1 | 20 (quiet 600 ns) | 20 |
| 8 | As 7 without the reset device on HEADP, so the diode holds HEADP at its rest level through reset | latched at release | latched at release |
| 9 | The p-well tail mirrored (keeper 2 IB from a thick nfet stack, body-tied INV1 with a starved pull-up), replica of 48 | 20 (quiet 600 ns) | 20 |

Attempt 5 is the best figure (9.47 ns at ss), but it is not a usable circuit, because its idle heads alone pull DETB down within 100 ns of release. Each n-well sense device idles near 43 nA at tt, 3.4 times IB/16, because its drain sits 1.8 V below its source while the replica's sits 0.2 V below. The six idle currents then match the thick-pfet keeper on DETB. Attempt 6 restores a margin of 2.3 and stays quiet for 1 us at tt, but then a 20 fC strike does not flag within 20 ns at any corner but ff (15.6 ns). An n-well side replica whose drain sits at the heads' level, so that the idle current follows IB/16, is the next step. Attempts 7 to 9, which are not kept, show why the sense current itself is short: at tt the struck device peaks at 2.6 uA for a 0.33 V gate swing from 13 nA, a slope near 140 mV a decade, and that moves HEADP by 0.1 V against the keeper. The first circuit's tail was attempt 6.

### N-well side, repaired tail

The review of the first circuit (F1) showed that the diode sink and its mirror needed several times the charge the struck head delivers. From attempt 10 on, the heads drive HEADP directly against a keeper mirrored from idle sense devices, and the tail latches once HEADP has risen past INV1's trip. Each row is `make strike POL=p` at the corner named (20 fC, range 0, chain 1), in ns, 20 meaning no flag.

| Attempt | Change | tt | ss | ff |
|---|---|---|---|---|
| 10 | HEADP sensed directly, nfet keeper 3/4 mirrored from three idle sense devices, INV1 an lvt nfet 1/0.15 on HEADP, sense 2/0.5 | 20 | 10.7 | 20 (latched before the strike) |
| 11 | Keeper 0.84/1, small in triode, but one times the idle heads by a sizing slip | 4.45 | 5.91 | 1.91 |
| 12 | Sense lvt 4/0.35, INV1 nfet 2/0.15 | 1.85 | 3.69 | 20 (latched before the strike) |
| 13 | Keeper at three times the idle heads (2.52/1) | 2.77 | 4.26 | 1.57 |
| 14 | INV1's gate coupled from HEADP through 18 fF, resting at a quarter of its pull-up | 1.24 | 1.89 | 0.37 (latched 9 ns after the release) |
| 15 | Sense, dummies and replica at 0.5 um to cut the leakage at ff | 3.74 | 3.85 | 3.47 |
| 16 | Back to 0.35 um, gate refresh held 1 ns past the release, rest at a sixteenth | 1.61 | 2.26 | 1.23 |
| 17 | Keeper channel 0.5 um | 1.52 | 2.21 | 1.15 |
| 18 | INV1 pull-up and bias from one sense device each, INV1 1/0.35 against drain-induced gain | 1.73 | 2.55 | 1.11 |
| 19 | Replica drain held below VBP by a follower, idle heads from 93 nA to 16 nA at tt | 4.41 | 5.58 | 1.07 |
| 20 | Sense body on NB | 2.01 | 2.60 | 0.92 |
| 21 | Sense device's own n-well added to NB (5.6 um², 11.3 um) | 2.53 | 3.46 | not run |
| 22 | Sense in two fingers, own n-well 4.6 um², 8.6 um | 2.05 | 2.75 | 0.90 |
| 23 | INV1 2/0.35 | 2.27 | 2.97 | 0.95 |
| 24 | Replica of four, heads near 37 nA at tt, sensor 0.56 uA | 1.79 | 2.45 | 0.85 |
| 25 | Replica of six, lvt keeper diode, sensor 0.47 uA | 1.78 | 2.40 | 0.95 |
| 26 | Keeper eight times its diode (committed) | 1.89 | 2.45 | 1.24 |

An lvt pull-up in INV2 took 0.1 ns off at tt and ss but latched at ff with no strike (doc/failures.md). With the keeper at six times its diode, 3 of the 80 samples of `signoff sim signoff/ringwell.toml toggle_mc --corner ff` latched with no strike, because the mismatch of the single 0.42/0.5 diode let HEADP's rest level climb toward the keeper's saturation after the release. At eight times its diode none of the 80 did, for 0.1 ns at tt and ss and 0.3 ns at ff. The ss figure follows the idle current: with the replica of four and a 62 nA p-well bias, 20 fC flagged in 2.19 ns at ss, but the sensor drew 0.56 uA at tt. r0_nwell_20f at ss stays open in signoff/pending. At ss the committed tail brings DETB to mid-supply 1.80 ns after the strike (det_ns) and FLAG up at 2.45 ns, so the output stage takes 0.65 ns of it. The rest is the wait for HEADP to rise about 0.3 V above its rest level, at about 0.33 V/ns with one struck head, and DETB's fall.

### HEAD and the sense gates at the strike

The strike bench strikes 9 ns after the release. Refresh-switch dummies (half the switch's width, both ends on the gate) and nine dummy fingers on VBN were added so that this instant is the armed steady state. To check it, the same bench was run with the strike at 1 us, when VBN has settled, on commit b5cbbf8 with the n-well side's VBP dummy still in (`make strike` with `tstrike` moved, schematic, 20 fC range 0 chain 1). Levels in V, delays in ns.

| Corner | Gate (p-well head) at 9 ns | VBN at 1 us | Delay p-well, 9 ns / 1 us | Gate (n-well head) at 9 ns | VBP at 1 us | Delay n-well, 9 ns / 1 us |
|---|---|---|---|---|---|---|
| tt | 0.462 | 0.456 | 0.99 / 1.00 | 1.781 | 1.780 | 2.03 / 1.91 |
| ss | 0.507 | 0.502 | 1.63 / 1.65 | 1.174 | 1.174 | 2.48 / 2.42 |

The sense gates sit within 6 mV of their bias at the strike, against 5 mV to 11 mV of switch charge before. VBN at the strike is within 10 mV of its settled level. The pfet dummy on VBP was taken out again, because at ff it slowed the n-well strike from 1.18 ns to 1.81 ns, with VBP at 1.977 V at the strike. Whether its channel or its gate pulls VBP there was not isolated. Without it VBP sits 39 mV (tt) and 17 mV (ss) above its settled level at the strike, which weakens the n-well keeper at that instant, and that part of the switch charge stays open in signoff/pending (``switch_charge``). HEADN and HEADP sit within 25 mV and 45 mV of their rails, where each keeper in triode carries the six idle heads.

In a true operating point at ss (no refresh switches) the p-well sense gate settles 0.12 V below VBN. An operating point of one head at ss had the lvt leak device carrying 1.4 fA toward the gate, so something on the gate sinks that much, but it was not identified: with gmin at 1e-18 S instead of 1e-15 S the gate settled lower, not higher. The bench therefore keeps the refresh at every reset, and the gate's level at the strike is set by the dummies.

### Range 1

tau1 of 0.2 ns (p-well) and 0.35 ns (n-well) at tt flag 50 fC at every corner on the n-well side with the repaired tail and stay silent at 10 fC at every corner on both. On the p-well side 50 fC still misses at ss, and that row stays open.

## After the review of the repaired tails

Each figure is `make strike` (schematic, 20 fC, range 0, chain 1) or the sign-off strike bench, on variants of commit e091fb6 with the change named, in ns. 20 means no flag.

| Attempt | Change | p-well ss | n-well tt | n-well ss | n-well ff | Idle current at tt |
|---|---|---|---|---|---|---|
| 27 | Output buffer: DETB inverter pfet 1.68 um, OAI pull-downs 2 um, pull-ups 0.42 um, driver 6/1 | 1.65 | | 2.29 | | 0.47 uA |
| 28 | As 27 with lvt pull-downs in the OAI and an lvt DETB inverter | 1.61 | | 2.21 | 1.24 | 0.50 uA (the lvt inverter leaked 30 nA) |
| 29 | As 28 with n-well INV1 2/0.35 | | 1.86 | 2.32 | 1.12 | |
| 30 | As 28 with p-well sense 1.5/0.25 (1 um 1.69, 3 um 1.95, 4 um 2.83) | 1.57 | | | | |
| 31 | As 30 with p-well INV1 pull-up 3/0.35 | 1.54 | | | | 0.48 uA |
| 32 | As 28, p-well bias doubled (four-stack) | 1.35 | | | | over 0.6 uA (estimate) |
| 33 | As 28 with a pfet cascode (gate VSS) on every n-well sense drain, the replica and the dummies | | | 4.00 | | 0.42 uA |
| 34 | As 28 with standard-Vt n-well sense, replica and dummies | | | no flag | | 0.35 uA |
| 35 | As 34 with the replica diode-connected (no follower) | | | 4.27 | | 0.32 uA |
| 36 | As 28 with lvt sense at 0.5 um, replica diode-connected | | | 2.25 | | 0.51 uA |
| 37 | As 28 with lvt sense at 0.5 um, follower kept | | | 2.77 | | 0.39 uA |
| 38 | Symmetric gate leak (two lvt devices gated from their middle node) | 1.60 | | | | |
| 39 | Switch-charge dummies, VBN and VBP dummies (attempt 31 otherwise) | 1.63 | 2.04 | 2.48 | 1.81 | 0.53 uA (without the VBP dummy) |
| 40 | As 39 without the VBP dummy, ten-stack p-well bias, p-well INV1 back to 2/0.35 (committed b5cbbf8) | 1.76 | 1.90 | 2.48 | 1.18 | 0.48 uA |

A self-biased reference built of MOS devices alone (a beta multiplier whose resistor is a long nfet in triode, and a variant with an lvt device against a standard-Vt diode) was also tried on its own, to give a bias that moves less over corners; with every device in weak inversion it had no defined current and settled near 60 pA at every corner, so it was not used. The output buffer (attempts 27 and 28) took 0.2 ns off both polarities at ss. The lvt DETB inverter was not kept, since it leaked 30 nA at tt and 1.1 uA at ff. Attempt 38 was not kept: the symmetric pair conducts only its zero-Vgs leakage toward VBN, which at ss is below the femtoamperes on the gate's junctions, and the gate settled 0.46 V below VBN in an operating point. Attempts 33 to 37 looked for the n-well idle current. At tt the lvt replica idles at Vsg near 20 mV, so VBP sits 20 mV below VDD and the n-well side is set by the sense devices' leakage with their drains 1.8 V below their sources. The six heads then carry 163 nA against the replica's 49 nA, and at ff 8 uA. A cascode or a standard-Vt device fixes that current but halves the speed at ss, and a longer lvt device does not fix it. The switch-charge dummies of attempt 39 put the sense gates at their bias at the strike, which costs 0.1 ns at ss on the p-well side and moves the idle current to its steady figure, 0.53 uA at tt. The ten-stack bias brings the sensor back under 0.5 uA at the cost of 0.1 ns at ss.

### Why r0_nwell_20f stays out of reach at ss

At ss one struck n-well head must lift HEADP about 0.45 V before 0.85 of that rise on INV1's gate pulls DETB to mid-supply. The probe of the tail of attempt 26 at ss showed HEADP rising at about 0.33 V/ns, so the wait alone takes about 1.4 ns, and DETB's fall and the output stage add 0.4 ns and 0.45 ns. The slope is the struck head's current over HEADP's capacitance. The current starts from the idle current, 2.8 nA a head at ss, and grows with the gate swing, 0.29 V for the 0.31 V well excursion at ss. Both are capped: the idle current at tt by the 0.5 uA limit, where the lvt sense devices already run on their leakage (attempts 33 to 37), and the swing by the well's own capacitance. A wider or longer sense device lowers the idle gate voltage for the same current and gave a smaller slope (attempts 15, 36, 37), and on the p-well side doubling the bias took 0.26 ns off at ss but would add about 0.15 uA at tt (attempt 32). Attempts 10 to 40 keep det_ns at ss between 1.8 ns and 2.0 ns, so 2 ns at ss is out of reach with this head within the current limit. The drawn core adds about 20 fF of wiring to HEADP, which lowers the slope further.

## Drawn core

Each attempt below is `make layout` followed by `signoff sim signoff/ringwell_core.toml strike --corner X` on the extracted core (row core_r0_20f, 20 fC, range 0, chain 1), in ns, 20 meaning no flag. The wiring figures are the sums of the extracted capacitors on each net.

| Attempt | Layout | HEADN / HEADP wiring (fF) | Sense gate wiring (fF) | p-well tt / ss / ff | n-well tt / ss / ff |
|---|---|---|---|---|---|
| L1 | Devices in rows, every net on global metal-2 channel tracks | 19.6 / 24.2 | 6.6 (p-well), 8.7 to 9.2 (n-well) | 20 / 20 / 4.90 | 20 / 20 / 20 |
| L2 | Compact head cells with gate, well and tie nets inside, HEAD on one track, four rows | 17.5 / 17.2 | 4.1 / 4.4 | 3.22 / 4.97 / 2.09 | 20 / 7.88 / 20 |
| L3 | Heads in two groups of three around the tail's HEAD devices, HEAD on a 0.14 um metal-2 strap, bias exits away from the arming lanes | 14.4 / 15.1 | 4.0 / 4.4 | 2.83 / 5.17 / 1.80 | 10.8 / 7.93 / 20 |
| L4 | As L3 with the latch node buffered inside each tail (LAT, LATB), DETB from 24.7 fF to 3.5 fF | 15.0 / 15.3 | 4.0 / 4.4 | 2.68 / 4.66 / 1.93 | 6.35 / 5.63 / 20 |
| L4b | As L4 with XCX 12 x 12 um at the core's edge (bias loop, committed) | 15.0 / 15.3 | 4.0 / 4.4 | 2.69 / 3.83 / 1.93 | 6.40 / 4.82 / 20 |
| L5 | Coupling capacitors 6 x 6 um in every head and XCS 5 x 5 um, head pitch 7.48 um (not kept) | 15.3 / 17.4 | 4.5 to 4.7 (2.7 to 3.0 to other nets) | 2.48 / 3.34 / 1.87 | 4.11 / 4.36 / 2.10 |

The same rows on the schematic with no wire loads gave 0.89 / 1.42 / 0.73 ns (p-well) and 1.23 / 1.66 / 0.86 ns (n-well) for L4, and give 0.79 / 1.25 / 0.65 ns and 1.08 / 1.51 / 0.70 ns with the capacitors of L5. Against lumped loads like L4 (without G1's 5 fF), 6 x 6 um coupling capacitors took the p-well strike from 2.70 to 1.89 ns at tt and from 5.48 to 3.51 ns at ss, and 8 x 8 um to 1.68 and 3.07 ns; with 3.3 fF on G1, XCS at 5 x 5 um took the n-well strike from 3.44 to 2.85 ns (tt) and from 4.12 to 3.66 ns (ss). 6 x 6 um was drawn as L5 for the head pitch. In L5 the larger top plates raised each gate's wiring to other nets by about 0.4 fF, and a metal-4 shield around each top plate, which cut that to 1.9 fF to 2.1 fF, coupled neighbouring wells by 1.1 fF a side and was slower at ss (3.43 / 4.63 ns), so it was not kept.

L5 was not kept either. The whole `signoff run signoff/ringwell.toml` on it (working tree of commit 82fce86 with the L5 capacitors and layout) met r1_nwell_50f (1.80 ns worst) and sensor_current (0.499 uA) and flagged 20 fC at every corner (worst 3.36 ns p-well and 4.36 ns n-well at ss), but three rows that the committed circuit meets failed. The bias had to charge six 72 fF gates per tail through the refresh switches from 4.3 nA at ss, so bias_settle took 77.9 us at ss against the 60 us reset hold. The gates on VBP under reset cut bias_loop_margin to 41.3 degrees at ss. And idle_mc flagged in 1 of 40 samples at tt. Each of these trades against detection: a longer reset hold in the pin table, a larger loop capacitor, and a stronger keeper.

In a schematic with lumped loads like L3 (HEAD 15 fF, 2.5 fF on each gate, 2 fF on each well, 25 fF on DET and DETB, 5 fF on G1) the p-well strike took 3.83 ns at tt and 8.12 ns at ss, and the n-well strike 11.3 ns and 7.38 ns; buffering the latch node took these to 2.70, 5.48, 4.97 and 5.22 ns. With 5 fF on HEAD and 2.5 fF on either the gate or the well alone, the p-well strike at tt went from 0.87 ns to 1.44 ns (gate) and 1.22 ns (well): the gate swing fell from 0.36 V to 0.33 V, and the struck head's current follows the swing exponentially. With a 6 x 6 um coupling capacitor and 17 fF on HEAD, a 1.5 um p-well sense device flagged in 2.17 ns (tt) and 3.70 ns (ss), and 3 um and 4 um devices were slower at ss (4.38 ns and 5.74 ns).

On the n-well side at tt and ff the bias sits in the sense devices' leakage (VBP within 20 mV of VDD), the keeper is four times that leakage, and in the extracted core HEADP stalls near 0.38 V, where the struck head's current meets the keeper. A removal study on the L3 netlist at tt (the extracted capacitors of one group of nets deleted at a time) gave 4.03 ns without HEADP's wiring, 5.82 ns without DETB's, 5.92 ns without G1's and 1.74 ns without HEADP, G1, the gates, NB and DETB together, against 11.19 ns with all of them.

core_r0_20f and every detection row of signoff/ringwell.toml stay open in signoff/pending with these figures. Meeting them needs a sense path that is far less sensitive to the gate's and HEAD's capacitance, or more idle current than the 0.5 uA limit allows at tt. Both are changes of architecture.

## Heads that compare locally

The drawn core of the shared-HEAD heads showed that no sizing of one struck sense device moves a passive node of about 15 fF in time (design review, K1). Each head now compares its sense current with its own keeper on a small node, SN in the p-well head and SP in the n-well head, and a driver powered from the rail pulls the shared line. The tails are the plain latch of the mBBICS paper (section III.B). The schematic was sized first with lumped loads no lighter than the drawn ones: 25 fF on each shared line, 4 fF on each sense gate, 5 fF on each well pin and 1 fF on each SN and SP.

### Stage delays at ss

20 fC, range 0, chain 1, 1.4 V, -40 C, schematic with the lumped loads, each stage to half supply unless stated. The p-well column is from a probe of the strike bench on commit 02f4b90, the n-well column from a probe on commit 9787406 (both outside the repository's commands, with the strike bench's netlist).

| Stage | Budget | P-well | N-well |
|---|---|---|---|
| Strike to the compared node at its inverter's trip | 0.6 ns | 0.74 ns to SN at half supply | 1.19 ns to SP at 0.7 V, of which 0.49 ns before SP moves |
| Node to inverter output (SNB, SPB) | | 0.17 ns | 0.29 ns |
| Inverter output to the shared line at INV1's trip | 0.2 ns | 0.25 ns | 0.27 ns |
| Shared line to DET or DETB | | 0.15 ns | 0.11 ns |
| DET or DETB to FLAG, 50 fF | | 0.22 ns | 0.26 ns |
| SNB or SPB to FLAG | 0.8 ns | 0.62 ns | 0.64 ns |
| Flag delay | 1.5 ns | 1.53 ns | 2.12 ns |

The strike bench now prints sn_ns, the strike to the struck head's inverter output at half supply, beside det_ns. On the merged schematic (`signoff sim signoff/ringwell.toml strike --schematic --corner tt,ss,ff --samples 0`, commit ba964ae) it gives:

| Side | Corner | sn_ns | det_ns | delay_ns |
|---|---|---|---|---|
| p-well | tt | 0.668 | 0.878 | 0.981 |
| p-well | ss | 0.826 | 1.216 | 1.501 |
| p-well | ff | 0.779 | 0.973 | 1.051 |
| n-well | tt | 1.381 | 1.555 | 1.668 |
| n-well | ss | 1.354 | 1.725 | 2.087 |
| n-well | ff | 1.160 | 1.272 | 1.348 |

### P-well head attempts

Each at ss, 20 fC, flag delay on the schematic with the lumped loads, each change on top of the line before unless stated. Runs of `python3 -m ringwell.strike` on scratch copies.

| Attempt | Change | Flag at ss |
|---|---|---|
| 1 | MS 1.5/0.25, keeper and diode lvt 0.84/0.5 with two reference copies, standard-Vt inverter 0.84/0.42, MD 1 um | 2.40 ns |
| 2 | lvt inverter pfet 0.84/0.35, MD 2 um | 1.98 ns |
| 3 | MS 3/0.25, replica scaled | 2.57 ns |
| 4 | MS 1.5/0.15 | 1.57 ns, idle 0.264 uA at tt |
| 5 | MS 1/0.15 | 1.74 ns |
| 6 | 1.5/0.15 with a six-unit replica | 1.93 ns, idle 0.161 uA |
| 7 | 5 x 5 um coupling capacitor, inverter pfet 0.42 | 1.80 ns |
| 8 | MD 1 um | 1.77 ns |
| 9 | attempt 6 with MD 3 um and INV1 pfet 2 um | 1.95 ns |
| 10 | attempt 8 with MS 2/0.15 and keeper and diode units 0.42 | 1.75 ns |
| 11 | attempt 8 with INV1 lvt 1/0.35 | 1.71 ns |
| 12 | 10 and 11 together | 1.70 ns |
| 13 | a starved inverter nfet | 1.70 ns |
| 14 | inverter pfet 0.84 | 1.59 ns |
| 15 | attempt 12 with XRB 0.42 | 1.63 ns |
| 16 | 14 and 15 together | 1.53 ns, idle 0.165 uA |
| 17 | 4 x 4 um coupling capacitor | 1.76 ns |
| 18 | 6 x 6 um coupling capacitor | 1.435 ns, but bias settling 71 us at ss |
| 19 | inverter pfet 1.26 | 1.52 ns |
| 20 | one reference copy, keeper 0.84 | 1.56 ns, idle 0.154 uA |
| 21, kept | keeper 0.42, one reference copy into an eight-unit diode | 1.53 ns, idle 0.158 uA |

The range 1 tie was lengthened from 0.42/0.55 (threshold 35 fC to 40 fC at every corner) through 0.42/0.8 to 0.42/1.1, which puts the threshold between 25 fC and 30 fC at tt and ss and between 30 fC and 35 fC at ff, near the middle of the 10 fC to 50 fC window.

### N-well head attempts

At ss, 20 fC, flag delay on the schematic with the lumped loads, runs on scratch copies of the strike bench.

| Attempt | Change | Flag at ss |
|---|---|---|
| 1 | VCP from an lvt nfet follower below VBP, inverter pull-up 0.42/0.15 on SP, driver 3 um, coupling capacitor 4 x 4 um | 6.43 ns, no flag at tt |
| 2 | standard-Vt follower for VCP | 5.09 ns |
| 3 | VCP from a standard-Vt and an lvt pfet diode below VDD | 3.28 ns, no flag at ff, idle 244 nA at tt |
| 4 | pull-up 0.42/0.5 on SP | 3.61 ns |
| 5 | coupling capacitor 5 x 5 um, driver 2 um | 3.39 ns |
| 6 | ratioed inverter, always-on pull-up 0.42/1 | 2.99 ns |
| 7 | two lvt diodes for VCP, pull-up 0.42/4 and an ARM pfet, holder 0.42/4 | 3.14 ns, idle 177 nA at tt |
| 8 | INV1 pull-down lvt, driver 3 um, MT1 0.42/0.5, larger reset devices | 2.95 ns |
| 9 | cascode body on NB | 3.29 ns |
| 10 | sense device 6 um with replica and reference copies scaled | 2.94 ns |
| 11 | VCP pulled to VSS | 2.83 ns, idle 356 nA at tt |
| 12 | IB stack of eight in place of sixteen | 2.41 ns |
| 13 | replica of three sense devices | 2.40 ns, idle 283 nA at tt |
| 14 | replica of two, one reference copy, holder and driver, original VCP sink | 2.08 ns, idle 326 nA, no flag at ff |
| 15, kept | replica of two, three reference copies, holder 0.42/0.9, driver 4.5 um, VCP sink of two 0.42/8 in series, INV1 pull-up 1.68 | 2.12 ns, idle 335 nA at tt |

The n-well range 1 tie went from 1/0.37 (threshold 35 fC to 40 fC at tt and ff) to 0.42/0.5, which puts it between 25 fC and 30 fC at tt and ff and 20 fC to 25 fC at ss.

### Why r0_nwell_20f stays out of reach at ss

SP must swing about 0.6 V to its inverter's trip at ss on about 5 fF. Behind the cascode the struck lvt pfet peaks near 3.7 uA, from 5.5 nA idle, and the strike first pulls the sense drain 0.13 V down through its junction to NB and its gate overlap, which turns the cascode off for about 0.5 ns. Higher idle current is the only lever found that buys time at ss, and it costs the tt supply current one for one: the sensor now draws 0.494 uA at tt on the schematic against the 0.5 uA limit. Without the cascode the heads idle on their drain-induced leakage at tt (K5). The n-well 20 fC rows therefore stay in signoff/pending with these attempts.

### Drawn core of the comparing heads

layout/core.py draws each head as a stretch of a row from a short table of its devices and nets, with the sense gate, SN or SP and the inverter output joined in li beside the devices, and the tails from the schematic. The extraction (`signoff extract signoff/ringwell_core.toml ringwell_core`, commit 844c290 of the layout) puts 37.6 fF of wiring on HEADN and 40.5 fF on HEADP against the 25 fF estimate, about 2 fF on each SN and SP, 5.9 fF to 6.7 fF on each sense gate against 4 fF, and 4.9 fF on each n-well sense drain behind its cascode, which the schematic did not estimate.

On the extracted core (`signoff sim signoff/ringwell_core.toml strike --corner tt,ss,ff`), 20 fC in range 0 on chain 1:

| Attempt | P-well tt / ss / ff | N-well tt / ss / ff |
|---|---|---|
| D1, as sized on the schematic | 1.27 / 1.97 / 1.33 ns | 3.14 / 3.56 ns / no flag |
| D2, p-well driver 2 um | 1.24 / 1.93 / 1.29 ns | not run |
| D3, and INV1's pull-up lvt 2/0.35 on DET | 1.14 / 1.72 / 1.23 ns | not run |

| D4, n-well replica of three sense devices in place of two | not rerun | 3.94 / 4.01 ns / no flag |
| D5, ARM and ARMB from 8/4 um drivers (commit 2e602c3) | 1.16 / 1.78 / 1.22 ns | 4.01 / 4.02 ns / no flag |
| D6, as D5 with a 0.42/0.15 feedback pfet from VDD onto SP, gated by SPB (not kept) | | 4.51 / 4.41 ns / no flag |
| D7, as D5 with the n-well sense drain joined in li (0.8 fF in place of 4.9 fF) | | 3.31 / 3.51 ns / no flag |
| D8, as D7 with one keeper unit against a diode of three (commit 0cf38d8) | 1.16 / 1.77 / 1.22 ns | 2.73 / 3.25 / 1.52 ns |

D3 is kept. On the n-well side sn_ns grows from 1.35 ns on the schematic to 2.44 ns at ss: the sense drain's 4.9 fF behind the cascode lengthens the dead time that the strike's pull on that drain causes, and the sense gate carries half again its estimate.

D4 is kept: the sensor drew 0.505 uA at tt with the replica of two in the sign-off run of commit 0deb81c, and draws 0.418 uA with three (`signoff sim signoff/ringwell.toml quiescent --corner tt`). The n-well rows miss with either.

D5 to D8 are kept but D6. With D8 the sensor draws 0.429 uA at tt (`signoff sim signoff/ringwell.toml quiescent --corner tt`, commit c1f1c04), the keeper bench reads 8.5 to 9.4 on the n-well side over the three corners, and the far p-well head (chain 6) flags in 1.92 ns at ss once INV1's pull-up is lvt 3/0.35 (1.99 ns with 2/0.35, 1.91 ns with 4/0.35).

The following were tried on copies of the extracted core's netlist from D7 (runs outside the repository's commands, each device changed in all six n-well heads), in ns at tt / ss / ff for the n-well strike on chain 1:

| Change | Flag | sn_ns at ss |
|---|---|---|
| none (D7) | 3.29 / 3.51 / no flag | 2.38 |
| inverter pull-up 0.42/12 in place of 0.42/4 | 4.06 / 4.07 / no flag (on D5) | 2.96 |
| inverter pull-up 0.42/1 with its gate on VCP, a current source | 3.20 / 3.49 / no flag | 2.35 |
| inverter pull-down lvt 0.42 in place of 0.84 | 3.27 / 3.61 / no flag | 2.43 |
| cascode gate on the sense gate (a self-cascode of 1 um under 4 um) | no flag at any corner | |
| driver 6 um in place of 4.5 um (on D8) | 2.71 / 3.18 / 1.50 | 2.15 |
| INV1 pull-down lvt 2/0.15 in place of 1/0.15 (on D8) | 2.65 / 3.15 / 1.44 | 2.13 |
| keeper and reset sources on an ideal 0.3 V / 0.45 V / 0.2 V in place of VSS (on D8) | 1.97 / 2.54 / 0.92 | 1.44 |
| as above at 0.35 V / 0.5 V / 0.25 V | 1.89 / 2.46 / false flag at ff | 1.35 |

The pull-up in triode puts half its channel on SPB, so a longer one slows SPB more than its lower trip gains. The last two rows rest SP near its inverter's trip, which a real bias could only approach. Even with an ideal source, the n-well strike stays 0.46 ns over 2 ns at ss, because SPB to FLAG alone takes 1.1 ns there: SPB must fall below about 0.6 V before the standard-Vt driver conducts, HEADP carries 42 fF, and DETB passes three stages to FLAG. The current probe at ss shows the struck sense device peaking near 1.9 uA on about 6 fF of SP, with 0.8 V to the trip.

### P-well bias start-up

Under reset VBN carries the replica, the reference and the six sense gates behind their refresh switches, about 0.54 pF at ss judged from its 7.9 mV/us rise after the 1 us ramp. The ten-stack's 4.3 nA took VBN to its level in 59 us. Meanwhile the keeper diode, fed by a reference that was still off, lifted VKN to 1.02 V against its 0.87 V level, so the keepers were weak through most of the hold and VKN settled last.

The tail now kicks VBN from the rail at power-up. The fast ramp lifts START through XCS, XSF follows START with VBN, and XSD, one sense unit on VBN, pulls START down as VBN nears its level. START then rests at VSS with XSF's gate below its source, so the armed sensor draws nothing through them. On a 1 ms ramp XCS passes only tens of picoamperes, so START follows the supply only while VBN is still low, and every bias settles within that ramp as before.

Figures at ss after the 1 us ramp, reset held. S1 and S4 are probe decks of the held ramp on the extracted netlist that `signoff sim` writes, run outside the repository's commands; the others are `signoff sim signoff/ringwell.toml powerup --corner ss -j 2`.

| Attempt | Change | VBN / VKN settled | bias_settle | Tree |
|---|---|---|---|---|
| before | IB alone | 59.3 / 68.3 us | 68.3 us (VKN) | commit 2e602c3 |
| S1 | XCS 3x3 um, XSF 0.42/1, XSD 2/0.15, added to the extracted netlist without START's wiring | 2.4 / 4.4 us | | probe on commit 2e602c3 |
| S2 | S1 drawn: START carries 11 fF of wiring and peaks at 1.05 V | 13.6 / 17.6 us | 34.6 us (VCP) | working tree of 2e602c3 with S1 |
| S3, kept | XCS 4x4 um: START peaks at 1.15 V | 0.93 / 3.94 us | 34.8 us (VCP) | commit 46a4ce1 |
| S4 | S3 with XSD 4 um, and 8 um | 9.6 / 10.6 us, 15.5 / 19.5 us | | probe on commit 46a4ce1 |

With S3 VBN settles in 4.4 us at tt and 4.0 us at ff and VKN in 3.2 us and 2.9 us, so the row is now set by the n-well tail's VCP at ss. At ss VKN rises to its level from below (peak 3 mV over it), and at tt and ff it overshoots by 29 mV and 48 mV for about 2 us, where before it stood 150 mV to 170 mV over its level at every corner. VBN overshoots by 3 mV at ss, 94 mV at tt and 80 mV at ff for about 1 us, while every SN is held by its reset device. A wider XSD ends the kick short of the level at ss (S4).

The rows that trade against the bias, each from `signoff sim` of the bench named with -j 2:

| Row | Bench, corner | 2e602c3 | 46a4ce1 |
|---|---|---|---|
| sensor_current | quiescent, tt | 0.408 uA | 0.410 uA |
| keeper_ratio_n | keeper, ss | 9.13 | 9.13 |
| bias_loop_margin | bias_loop, ss | 46.6 deg | 46.6 deg |
| powerup_low | powerup, ss | 0.0748 V | 0.0762 V |
| powerup_release | powerup, ss | 0.00013 V | 0.00013 V |
| idle_mc, 40 samples | idle, tt | 0 | 0 |
| r0_pwell_20f, chain 1 / chain 6 | strike --at pol=0, ss | 1.777 / 2.005 ns | 1.768 / 1.909 ns |
| core_r0_20f, p-well | strike of signoff/ringwell_core.toml, ss | 1.777 ns | 1.768 ns |
| function_corners | system, ss | 0 | 0 |

With the three devices added to the extracted netlist of 2e602c3 (probes outside the repository's commands), chain 6 moved by 0.003 ns, five mismatch samples of chain 1 by at most 0.016 ns and the supply current by 0.05 nA. The rest of those differences comes from the redrawn route: the tail row is 0.4 um taller, and ARMB's route no longer passes PB5 (0.40 fF of coupling before, 0.003 fF now). The 0.40 fF put back took chain 6 to 1.99 ns again. FLAG's 1.1 mV higher peak on the fast ramp at ss comes with the kick itself (same probe), and its path was not isolated. The mismatch set of the strike bench is drawn again once the netlist holds three more devices, so mc_missed_20f's p-well samples are not comparable one by one: 2 of 40 were over 2 ns on 2e602c3 (worst 2.23 ns) and 6 of 40 on 46a4ce1 (worst 2.29 ns).

### SN excursion at ff

sn_excursion is each SN's whole move while armed, at ff over the 40 mismatch samples of toggle_mc in each range. On commit 2e602c3, whose arming lines switch within 1 ns, the worst head moved 135.5 mV in range 0 and 134.9 mV in range 1, both in sample 29, and on commit 9eb7f57 111.4 mV in range 0 (sample 30, 4 of 80 over 99 mV). No sample flagged.

A copy of sample 29's run deck (range 1, commit 2e602c3) that saves every head's nodes shows where the move comes from. The worst head is XHN3.

- At release the channel charge of XMR lifts SN 34 mV above VDD, and 22 mV of that is left when the window opens at 12 ns.
- ARM's rise lifts VKN by 82 mV (1.791 V to 1.873 V). The extraction has 2.1 fF of route between ARM and VKN, against about 67 fF of wiring and capacitor on VKN. The reference diode carries only IB/6, so VKN takes microseconds to come back, and in weak inversion every keeper keeps only about a seventh of its current for the whole run.
- VBN falls 17 mV at release and recovers over hundreds of nanoseconds. Each sense gate keeps the level its switch left, 21 mV above VBN, so the idle sense current rises about 1.7 times.
- With its keeper weakened and its sense device stronger, the weakest pair's SN sinks to 1.869 V at 100 ns, 111 mV below VDD.
- The toggling itself moves SN by 2 mV peak to peak (PB 15 mV, sense gate 13 mV).

On copies of that extracted netlist, taking out the ARM to VKN route capacitor left 58.6 mV on the worst head, and a second keeper unit on each SN left 41.2 mV. These decks must run with sign-off's start-up file (`set ngbehavior=hsa`, `set skywaterpdk`), since without it ngspice draws other mismatch values and sample 29 read 95.9 mV.

| Attempt | Change | sn_excursion, range 0 / range 1 | Run |
|---|---|---|---|
| S1 | none | 135.5 / 134.9 mV (sample 29) | commit 2e602c3 |
| S2 | XMK two fingers of the diode unit (lvt 0.84/0.5, nf 2) | 48.2 / 48.4 mV (sample 9) | commit 0e4980c of a side branch |
| S3 | S2 with MS in two 1 um fingers, to halve its drain junction on SN | not run | working tree of 2e602c3 with S2 |
| S4, kept | XCK 6 x 6 um in place of 3 x 3 um, so the ARM edge moves VKN about a third as much | 73.0 mV worst (range 1, sample 34) | working tree of commit b0d898a with S4 applied |

Each figure is `signoff sim signoff/ringwell.toml toggle_mc --corner ff` after `make layout`. S3 was dropped after the keeper bench: the 1 um fingers idle at 9.2 nA at tt against 14.6 nA for the 2 um device, which no longer matches its reference copies in the tail, and 20 fC on chain 6 took 2.59 ns at ss.

S2 doubles every keeper (keeper_ratio_n 19.6 to 24.4), which costs about 0.02 ns of 20 fC detection at ss in the bench and 0.06 ns with 3 ps steps, and leaves the planted keeper_half fault (one unit) with a ratio of about 10, which keeper_ratio_n would not catch. S4 takes the cause instead and leaves the keeper at one unit. With S4, mc_false_flags is 0 of 80, keeper_ratio_n reads 10.67, 9.13 and 11.25 at tt, ss and ff, idle_mc 0 of 40 at tt, bias_settle 31.6 us at ss, and chain 6 flags 20 fC in 1.85 ns at ss (`signoff sim` of the toggle_mc, keeper, idle, powerup and strike benches on the same tree). The strike bench's mismatch set is drawn again whenever the netlist changes, so its p-well samples are not comparable one by one: 4 of 40 exceed 2 ns at ss with S4 (worst 2.16 ns), 2 of 40 without (worst 2.12 ns).

## P-well heads at 85 C

A struck sense device idles in weak inversion, so its current grows about e-fold for each n kT/q of gate swing. From 27 C to 85 C kT/q grows by a fifth, and at tt and 1.8 V on the extracted sensor the struck device of chain 6 peaked at 5.5 uA in place of 10.8 uA for the same 0.31 V of gate swing, while SN needed the same charge. At 1.4 V the thick-oxide stack that sources IB has only about 0.45 V of overdrive, and each head idled at 4.7 nA (tt) and 3.0 nA (ss) at 85 C against 15.4 nA at tt and 1.8 V. Both losses multiply. Probes of the strike bench on the extracted sensor, outside the repository's commands.

The rows r0_pwell_20f_hot, reset_rearm_hot and r0_pwell_20f_armed hold 20 fC in range 0 at 85 C, 1.4 V and 1.98 V, at tt, ss and ff. Each figure below is the worst of chains 1 and 6 from `signoff sim signoff/ringwell.toml strike strike_armed rearm --samples 0` with the rows' points, in ns.

| Attempt | Change | Hot, 1.4 V tt / ss | Hot, 1.98 V ss | Re-arm, 1.4 V tt / ss | Armed, 1.4 V tt / ss | Armed, 1.98 V ss |
|---|---|---|---|---|---|---|
| before | commit c6957d4 with the new benches | 4.53 / 5.56 | 2.79 | 3.58 / 4.87 | no flag | no flag |
| H0 | hold and refresh devices in an isolated p-well on VBN (commit f253c3b) | not run | not run | not run | 7.92 / 8.02 | no flag |
| H1, kept | sense device in an isolated p-well tied to PB, so the well drives its body too | 2.61 / 3.92 | 2.07 | 2.13 / 3.00 | 2.82 / 4.12 | 2.24 |
| H2, kept | replica of four sense units in place of six, so each head idles at IB/4 | 2.19 / 3.12 | 1.66 | 1.87 / 2.58 | 2.32 / 3.24 | 1.79 |

H1's isolated p-well puts about 6 fF more wiring on PB (`signoff extract signoff/ringwell_core.toml ringwell_core`), so the 20 fC excursion fell from 0.36 V to 0.31 V at tt, and the body still gained more than the excursion lost. H1 ran with the reset device and VKN capacitor that the islands needed (doc/failures.md). H2 costs the tt supply current: the sensor draws 0.485 uA in place of 0.436 uA, against 0.5 uA. The keeper ratio is unchanged, since the keeper reference is one sense unit on VBN.

H3 changed the struck head's output stage on copies of H2's extracted netlist, armed at tt, 1.4 V and 85 C on chain 6 (2.32 ns as built); none was kept.

| H3 change, every p-well head | Flag |
|---|---|
| inverter pull-down 0.42/0.25 in place of 0.42/0.15, a higher trip | 2.47 ns |
| inverter pull-down 0.42/0.35 | 2.51 ns |
| inverter pull-up lvt 1.26/0.35 in place of 0.84/0.35 | 2.31 ns |
| driver 3 um in place of 2 um | 2.32 ns |

What is left at 1.4 V is the bias. A current added to VBN on copies of H1's extracted netlist, armed at 85 C and 1.4 V on chain 6, took tt from 2.84 ns to 2.09, 1.80 and 1.66 ns with IB doubled, tripled and quadrupled, and ss from 4.09 ns to 2.85, 2.42 and 2.19 ns. A bias that holds IB at its 1.8 V value down to 1.4 V would meet the tt points, and the ss points would still miss by about 0.2 ns. The supply current at tt leaves no room to raise IB at every supply, so these rows stay in signoff/pending.

## CI time

ngspice spent most of each short run expanding the kit's device subcircuits, and the strike bench stepped at 20 ps through its whole 32 ns. With `set skywaterpdk`, breakpoints over the strike and 1 ns steps in the toggle benches, the whole sign-off run of commit 0deb81c (both configurations, faults included, eight busy cores, 200 ps toggle steps) summed 159.4 minutes of tool run time and took 23 minutes of wall time. Its largest benches were toggle_mc (57.7 minutes, 80 runs), strike (33.3 minutes, 116 runs), the model bench (25.1 minutes, which stops on the comparing heads), idle (9.9) and system (7.6). The toggle benches then moved to 1 ns steps, which read each head's SN and SP excursion within 2 % of 200 ps steps (two samples at ff) and cut toggle_mc's runs from about 43 s to about 25 s. Each bench's `minutes` is at least three times its longest run in that whole run; the powerup runs at tt and ss were cut at their 1 minute there and have 6.
