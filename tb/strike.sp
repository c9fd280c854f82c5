* ringwell strike bench
.include spice/ringwell_core.sp

* RESET
* Released at 3 ns, 9 ns ahead of the strike
VRST rst_src 0 PWL(0 {vdd} 3n {vdd} 3.05n 0)

.include tb/strike_common.sp
