* ringwell strike bench
.include spice/ringwell_core.sp
.include tb/strike_common.sp
