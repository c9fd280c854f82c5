* ringwell_core: twelve heads and both tails
.subckt ringwell_core PB0 PB1 PB2 PB3 PB4 PB5 NB0 NB1 NB2 NB3 NB4 NB5 ARM ARMB RNGI RNGB DET DETB
+ VDD VSS

* P-WELL HEADS
XHN0 PB0 HEADN RNGI VBN VKN ARM ARMB VDD VSS ringwell_head_n
XHN1 PB1 HEADN RNGI VBN VKN ARM ARMB VDD VSS ringwell_head_n
XHN2 PB2 HEADN RNGI VBN VKN ARM ARMB VDD VSS ringwell_head_n
XHN3 PB3 HEADN RNGI VBN VKN ARM ARMB VDD VSS ringwell_head_n
XHN4 PB4 HEADN RNGI VBN VKN ARM ARMB VDD VSS ringwell_head_n
XHN5 PB5 HEADN RNGI VBN VKN ARM ARMB VDD VSS ringwell_head_n
XTN HEADN ARM DET VBN VKN VDD VSS ringwell_tail_n

* N-WELL HEADS
XHP0 NB0 HEADP RNGB VBP VKP VCP ARM ARMB VDD VSS ringwell_head_p
XHP1 NB1 HEADP RNGB VBP VKP VCP ARM ARMB VDD VSS ringwell_head_p
XHP2 NB2 HEADP RNGB VBP VKP VCP ARM ARMB VDD VSS ringwell_head_p
XHP3 NB3 HEADP RNGB VBP VKP VCP ARM ARMB VDD VSS ringwell_head_p
XHP4 NB4 HEADP RNGB VBP VKP VCP ARM ARMB VDD VSS ringwell_head_p
XHP5 NB5 HEADP RNGB VBP VKP VCP ARM ARMB VDD VSS ringwell_head_p
XTP HEADP ARMB DETB VBP VKP VCP VDD VSS ringwell_tail_p

.ends ringwell_core
