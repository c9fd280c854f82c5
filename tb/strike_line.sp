* ringwell strike bench with long shared lines
.include spice/ringwell_core.sp
.include spice/ringwell.sp

* LONG LINES
* Each shared line carries 100 fF more, as in a microcontroller whose heads sit beside their
* islands far from the tails
CLINEN xdut.xcore.headn 0 100f
CLINEP xdut.xcore.headp 0 100f

.include tb/strike_common.sp
