# Sizing

The heads are sized in charge. A strike of charge Q lifts PB (or pulls NB down) by about Q/C, the sense device turns that excursion into current on HEAD, and HEAD must move 0.3 V toward the tail's trip within 1.2 ns of a 20 fC strike at ss. The ties set how long the excursion lasts. Every figure below comes from kit simulations at the three locked corners, run on this machine with the command named beside each table.

## Measured data

### Well capacitance

Each well is estimated from its geometry with kit devices, and the charge is integrated over a 0.45 V swing from rest, so C is the large-signal dQ/dV average. The components are:

- well: the p-well hole of 14.5 x 1.5 um over the VDD-tied deep n-well (parasitic__diode_pw2dn), and the n-well of 14.2 x 1.7 um in the substrate (parasitic__diode_pd2nw, whose card is the n-well to p-well junction).
- chain junctions: the junctions of the ten inv_2 stages, with areas taken from the kit's inv_2 layout. The sources sit at zero bias, and half the drains are high and half low.
- chain gates: the gate-to-body charge of the same twenty devices, about three quarters of their oxide capacitance.
- sense: a body-tied sense device of 4 um (nfet_01v8_lvt 0.15 um, pfet_01v8_lvt 0.35 um), counted with its body junctions.
- sense well: the sense device's own well, (W + 2) x 2.5 um, wired to the monitored well.
- tie: MT0 as drawn in spice/ today (nfet 0.42/16, pfet 0.42/4) and MT1 off (nfet 0.42/0.6, pfet 1/0.3), including the channel charge that MT0 passes to the well.
- route: 20 um of 0.14 um met1 to the head.

From `python3 -m ringwell.wells`, run on this machine (fF).

| Well | Corner | Well | Chain junctions | Chain gates | Sense | Sense well | Tie | Route | Total |
|---|---|---|---|---|---|---|---|---|---|
| PB | tt | 14.0 | 9.0 | 11.1 | 7.1 | 8.3 | 23.6 | 1.7 | 74.8 |
| PB | ss | 17.3 | 9.9 | 12.1 | 7.0 | 10.2 | 21.4 | 1.7 | 79.6 |
| PB | ff | 11.0 | 7.8 | 10.2 | 7.1 | 6.5 | 23.9 | 1.7 | 68.0 |
| NB | tt | 14.4 | 12.6 | 16.8 | 6.5 | 7.8 | 5.9 | 1.7 | 65.8 |
| NB | ss | 16.8 | 12.9 | 18.5 | 4.6 | 9.1 | 4.0 | 1.7 | 67.6 |
| NB | ff | 12.3 | 12.2 | 15.4 | 9.3 | 6.6 | 6.3 | 1.7 | 63.9 |

Excursion Q/C for the same wells (V). Values above 0.7 V are not reached, because the monitored sources forward-bias and clamp the well near 0.7 V.

| Well | Corner | 10 fC | 20 fC | 50 fC |
|---|---|---|---|---|
| PB | tt | 0.134 | 0.267 | 0.669 |
| PB | ss | 0.126 | 0.251 | 0.628 |
| PB | ff | 0.147 | 0.294 | clamps (0.735) |
| NB | tt | 0.152 | 0.304 | clamps (0.760) |
| NB | ss | 0.148 | 0.296 | clamps (0.740) |
| NB | ff | 0.157 | 0.313 | clamps (0.783) |

The wells are about twice the 34 fF and 39 fF of the hand estimate, so a 20 fC strike moves them by 0.25 V to 0.31 V instead of 0.42 V to 0.45 V. Three terms were not in that estimate:

- MT0's channel. A 0.42/16 nfet holds about 56 fF of gate, and roughly 21 fF to 24 fF of it follows PB. The channel's own RC is near 1 ns, so the full amount is seen within the 1.2 ns window but not during the first 100 ps of a strike.
- The monitored devices' gate-to-body charge, 10 fF to 18 fF.
- The body-tied sense device's well and junctions, about 14 fF at 4 um.

With a gate-driven sense device and no sense well the totals at ss fall to 65.7 fF (PB) and 57.0 fF (NB). With the proposed ties below, the body-tied totals at ss are 74.4 fF (PB) and 67.3 fF (NB).

### HEAD capacitance

The drain junction and Cgd of one sense device at rest, averaged over a 0.3 V swing of HEAD from its reset level. Six drains share HEAD, so C_HEAD per um is six times the single-device figure, and the tail adds an estimated 7 fF. Two fingers share one drain strip, as in the heads in spice/. From `python3 -m ringwell.tables` (build/tables/head_capacitance.csv), run on this machine.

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

Sense charge into HEAD within 1.2 ns of a 20 fC strike at ss, for a 4 um sense device with the proposed ties. The excursion follows the strike's collected charge and decays with tau0. The HEAD charge needed is six two-finger drains moved 0.3 V. The 7 fF tail adds 2.1 fC and the keeper's share is below 1e-19 C. The shortfall is the ratio of the two per-um figures. From `python3 -m ringwell.size` (build/size/proposed.txt), run on this machine.

| Device | Drive | C well (fF) | Excursion (V) | tau0 (ns) | Current at peak (A/um) | Charge (fC/um) | Needed (fC/um) | Shortfall |
|---|---|---|---|---|---|---|---|---|
| nfet_01v8 | gate | 60.5 | 0.331 | 8.3 | 1.0e-11 | 3.9e-6 | 0.945 | 2.4e5 |
| nfet_01v8_lvt | gate | 60.4 | 0.331 | 8.3 | 7.5e-11 | 2.8e-5 | 0.832 | 3.0e4 |
| nfet_01v8_lvt | body | 74.4 | 0.269 | 10.2 | 7.9e-11 | 3.4e-5 | 0.832 | 2.4e4 |
| pfet_01v8_lvt | gate | 56.7 | 0.353 | 14.3 | 1.0e-8 | 5.9e-3 | 0.453 | 77 |
| pfet_01v8_lvt | body | 67.3 | 0.297 | 16.9 | 1.8e-8 | 1.1e-2 | 0.453 | 43 |

No candidate meets the budget at any width up to 6 um (N) or 12 um (P). Width does not help, because the needed charge grows with the six drains, and the fixed 7 fF only adds to it. On the N side the body tie gains a decade of current but its own well takes 0.06 V of the excursion, so the two N options end within 25% of each other.

### Range 0 ties

R0 is the tie's resistance at |Vgs| = VDD and |Vds| = 10 mV (build/tables/tie_resistance.csv). L is chosen for tau0 = 8 ns at tt with the well capacitance that the tie itself adds. A 0.42 um nfet_01v8 longer than about 18 um fails its operating point at ss, so ties longer than 16 um are built as stacks. From `python3 -m ringwell.size`, run on this machine.

| Well | Tie | tau0 tt (ns) | tau0 ss (ns) | tau0 ff (ns) |
|---|---|---|---|---|
| PB | nfet_01v8 0.42/12.0 | 8.0 | 10.2 | 7.4 |
| NB | pfet_01v8 0.42/3.6 | 8.1 | 16.9 | 6.6 |

The ties now in spice/ (0.42/16 and 0.42/4) give about 11.5 ns and 9 ns at tt.

### Range 1 sweep

A double-exponential strike (tr 10 ps, tf 100 ps) drives the well's kit devices, with the body-tied 4 um sense device and the present ties, in parallel with an ideal resistor R = tau1/C. The resistor is ideal in this sweep only. C is the large-signal total from the well table. Peak excursion in V, and time above 0.3 V in ns. From `python3 -m ringwell.tables` (build/tables/range1_sweep.csv), run on this machine.

| Corner | Well | tau1 (ns) | R (kohm) | Peak 10 fC | Peak 20 fC | Peak 50 fC | Above 0.3 V, 20 fC | Above 0.3 V, 50 fC |
|---|---|---|---|---|---|---|---|---|
| ss | PB | 0.1 | 1.3 | 0.05 | 0.09 | 0.23 | 0 | 0 |
| ss | PB | 0.3 | 3.8 | 0.07 | 0.14 | 0.36 | 0 | 0.21 |
| ss | PB | 1 | 12.6 | 0.10 | 0.19 | 0.49 | 0 | 0.77 |
| ss | NB | 0.1 | 1.5 | 0.05 | 0.11 | 0.27 | 0 | 0 |
| ss | NB | 0.3 | 4.4 | 0.09 | 0.17 | 0.43 | 0 | 0.30 |
| ss | NB | 1 | 14.8 | 0.12 | 0.23 | 0.56 | 0 | 0.95 |
| ff | PB | 0.1 | 1.5 | 0.05 | 0.11 | 0.27 | 0 | 0 |
| ff | PB | 0.3 | 4.4 | 0.08 | 0.17 | 0.42 | 0 | 0.29 |
| ff | PB | 1 | 14.7 | 0.11 | 0.23 | 0.55 | 0 | 0.84 |
| ff | NB | 0.1 | 1.6 | 0.06 | 0.12 | 0.29 | 0 | 0 |
| ff | NB | 0.3 | 4.7 | 0.09 | 0.19 | 0.44 | 0 | 0.33 |
| ff | NB | 1 | 15.7 | 0.13 | 0.25 | 0.56 | 0 | 0.87 |

At tau1 = 0.1 ns the peak is 0.37 Q/C, as expected, and even 50 fC stays below 0.3 V. Only tau1 = 1 ns holds 50 fC above 0.3 V for most of a nanosecond at both corners while 10 fC stays below 0.13 V. That needs MT1 of about nfet 0.42/1.1 and pfet 1/0.37 at ss.
