* ringwell: strike sensor top level
.subckt ringwell PB0 PB1 PB2 PB3 PB4 PB5 NB0 NB1 NB2 NB3 NB4 NB5 RST EN RNG FLAG VDD VSS

XIN RST EN RNG ARM ARMB RNGI RNGB VDD VSS ringwell_inputs
XCORE PB0 PB1 PB2 PB3 PB4 PB5 NB0 NB1 NB2 NB3 NB4 NB5 ARM ARMB RNGI RNGB DET DETB VDD VSS
+ ringwell_core
XOUT DET DETB ARM FLAG VDD VSS ringwell_outbuf

.ends ringwell
