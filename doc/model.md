# Behavioural model

The model follows one struck head through its well, its sense device and its tail, for a double-exponential strike of charge Q (rise 10 ps, decay tf). It is written in ringwell/model.py, and ringwell/characterise.py takes its parameters from block runs of the drawn core at the corner in question.

## Equations

The strike current is

    i(t) = Q / (tf - tr) * (exp(-t / tf) - exp(-t / tr))

It lifts the struck well (v, away from its rail) and pulls the struck drain away from its own rail (e):

    C(v) dv/dt = i(t) - Iw(v) - Ij(v + e - VDD)
    Cd de/dt   = i(t) - Ir(e) - Ij(v + e - VDD)

Iw is the current of the tie and the chain's junctions back to the rail, Ir the current with which the drain's driver and loads pull it back, and Ij the forward current of the drain's junction to its own well. Where the driver is weak (ss), the drain runs past the far rail, the junction opens and takes back part of the collected charge, and the well's excursion is smaller than Q/C.

The sense device turns the excursion into extra current on HEAD, dI = F(v), a curve taken on a ramp of the well as fast as a strike's excursion. HEAD leaves its rest level (excursion u) against the keeper and the idle heads:

    Ch du/dt = dI(t) - Ik(u)     while u < u_trip
    Ch du/dt = dI(t)             after the trip

The tail's first stage turns at u_trip. The latch then turns once the overdrive's integral reaches the regeneration R, and FLAG follows after t_out:

    integral of (u - u_trip) dt = R,   t_flag = t(R) + t_out

For a step I on HEAD this gives t = Ch * integral(du / (I - Ik(u)), 0, u_trip) + sqrt(2 Ch R / I) + t_out. The flip charge Ch * u_trip is the charge that HEAD gives up before the tail's first stage turns.

The threshold charge is the least Q that flags within a given time (20 ns, or 2 ns for the detection rows), found by bisection. The spread comes from the mismatch of the sense current (a log-normal factor on F) and of the keeper (a normal factor on Ik), whose sigmas are taken from fixed-seed mismatch samples of the same block runs.

## Block runs

Each run is an ngspice deck that includes sign-off's model header and netlist of the corner, with the drawn core extracted. HEADN and HEADP are brought out as ports of a copy of the extracted core, so that the runs can hold and read them.

| Run | What it sets | Figures |
|---|---|---|
| rest | idle levels of HEADN and HEADP after the release | HEAD rest level |
| well (range 0 and 1) | the struck well forced from its rail, chains and heads attached | Iw(v) by DC sweep, C(v) by AC at 100 MHz, armed |
| drain | the struck drain forced from rest past the far rail, well at rest | Ir(e), Ij from the well's own source, Cd |
| sense | the well ramped by 0.9 V in 2 ns, HEAD held at rest | F(v), with the ramp's displacement current taken off as the step at its start |
| keeper | HEAD held on a staircase from rest, after the release | Ik(u), and Ch by AC at rest |
| trip | HEAD ramped slowly from rest | u_trip, where the output turns |
| tail | current steps on HEAD, from just above the keeper to the sense current at the largest excursion | R and t_out by least squares |
| reset | FLAG raised by a step, then a 2 ns reset | clear time, for the controller's bench |
| mismatch | 12 fixed seeds of the sense and keeper runs | sigma of F at the larger of 3 Ik and 0.5 uA, sigma of Ik at 0.8 u_trip |

The keeper is read in a transient, because the n-well tail sees HEADP only through its coupling capacitor and never turns at DC.

## Agreement with the transistors

The sign-off bench `model` runs these blocks at each corner and each polarity, and then the project's strike bench at 50 fC in range 0 on chain 1 with the same netlist. It prints delay_error_pct, which the row model_agreement holds within 20 %. From `signoff sim signoff/ringwell.toml model --corner C`, as `make map` runs it:

| Corner | Pol | Model (ns) | Strike bench (ns) | Error |
|---|---|---|---|---|
| tt | n | 0.548 | 0.569 | 3.7 % |
| tt | p | 0.891 | 0.977 | 8.9 % |
| ss | n | 1.105 | 1.090 | 1.4 % |
| ss | p | 1.014 | 1.066 | 4.9 % |
| ff | n | 0.662 | 0.677 | 2.3 % |
| ff | p | 1.063 | 0.980 | 8.4 % |

Closer to the threshold the model reads fast. At 20 fC (tt, pol n, decay 100 ps) it gives 1.97 ns (doc/map.md), where the strike bench of the CI run on 21a6b01 gives 2.69 ns on chain 1 (r0_pwell_20f_typical). No row compares the two there, so the map's delays and yields near the threshold are optimistic by about that much.

## Limits of the model

- The sense curve is taken with HEAD held at rest. As HEAD falls toward the trip, the sense device's drain voltage falls too, which the curve does not include.
- The ramp's displacement current is taken off as a constant. It blurs the sense curve below about 0.5 uA at ss, so the mismatch of the sense current is read at 0.5 uA or more.
- The keeper's mismatch is that of the held node's net current short of the trip, the keeper less the idle heads. It is large (22 % to 72 %), and the model scales the whole keeper curve with it.
- Only the struck chain's drain and well are modelled. The other five heads stay idle.
