* ringwell strike bench with long shared lines
.include spice/ringwell_core.sp

* LONG LINES
* Each shared line carries 100 fF more, as in a microcontroller whose heads sit beside their
* islands far from the tails
CLINEN xcore.headn 0 100f
CLINEP xcore.headp 0 100f

.include tb/strike_common.sp
