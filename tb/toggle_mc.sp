* ringwell toggle mismatch bench
.include spice/ringwell_core.sp
.include spice/ringwell.sp
.include tb/load.sp
.include tb/drivers.sp
.include tb/toggle_common.sp

.control
set num_threads=1
save v(flag) v(vdd)
tran 10p 210n 0 50p
let supply = v(vdd)[0]
write toggle.raw v(flag)
echo "t_arm = 1e-08" > toggle.txt
echo "vdd = $&supply" >> toggle.txt
.endc
.end
