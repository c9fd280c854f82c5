* ringwell strike bench with long shared lines
.include spice/ringwell_core.sp

* LONG LINES
* Each shared line carries 100 fF more, as in a microcontroller whose heads sit beside their
* islands far from the tails
CLINEN xcore.headn 0 100f
CLINEP xcore.headp 0 100f

* RESET
* Released at 3 ns, 9 ns ahead of the strike
VRST rst_src 0 PWL(0 {vdd} 3n {vdd} 3.05n 0)

.include tb/strike_common.sp
