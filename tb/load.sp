* Monitored load: chains of ten inverters, each chain in its own wells
* Devices and junctions are those of sky130_fd_sc_hd__inv_2 as extracted from the kit's layout.

.subckt ringwell_load_inv A Y PB NB VDD VSS
XN1 VSS A Y PB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.169 as=0.08775 pd=1.82 ps=0.92
XN2 Y A VSS PB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.08775 as=0.169 pd=0.92 ps=1.82
XP1 Y A VDD NB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.135 as=0.26 pd=1.27 ps=2.52
XP2 VDD A Y NB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.135 pd=2.52 ps=1.27
.ends ringwell_load_inv

.subckt ringwell_load_chain IN OUT PB NB Y5 Y6 VDD VSS
X1 IN Y1 PBI NBI VDD VSS ringwell_load_inv
X2 Y1 Y2 PBI NBI VDD VSS ringwell_load_inv
X3 Y2 Y3 PBI NBI VDD VSS ringwell_load_inv
X4 Y3 Y4 PBI NBI VDD VSS ringwell_load_inv
X5 Y4 Y5 PBI NBI VDD VSS ringwell_load_inv
X6 Y5 Y6 PBI NBI VDD VSS ringwell_load_inv
X7 Y6 Y7 PBI NBI VDD VSS ringwell_load_inv
X8 Y7 Y8 PBI NBI VDD VSS ringwell_load_inv
X9 Y8 Y9 PBI NBI VDD VSS ringwell_load_inv
X10 Y9 OUT PBI NBI VDD VSS ringwell_load_inv

* WELLS
* Isolated p-well of 14.5 x 1.5 um over the deep n-well, whose ring is tied to VDD
XDPW PBI VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=21.75 perim=32
* N-well of 14.2 x 1.7 um in the substrate. parasitic__diode_pd2nw is the kit's n-well to p-well
* junction (sw_nw_pw_cj), both wells lightly doped, as around an n-well in the substrate.
XDNW VSS NBI sky130_fd_pr__model__parasitic__diode_pd2nw area=24.14 perim=31.8

* WIRE LOADS
* Estimated: each well pin runs about 20 um of metal 1 to its head. Keep the resistance, which
* parts this well diode from any kit diode on the pin, since two such diodes in parallel stall
* the transient solver.
RWPB PBI PB 20
RWNB NBI NB 20
CWPB PB VSS 2f
CWNB NB VSS 2f
.ends ringwell_load_chain
