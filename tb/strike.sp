* ringwell strike bench
.include spice/ringwell_core.sp
.include spice/ringwell.sp
.include tb/strike_common.sp
