* ringwell toggle bench
.include spice/ringwell_core.sp
.include tb/load.sp
.include tb/drivers.sp
.include tb/toggle_common.sp

.control
set num_threads=1
save v(flag) v(vdd)
* Steps of at most 1 ns, as in the toggle mismatch bench
tran 10p 1.01u 0 1n
let supply = v(vdd)[0]
write toggle.raw v(flag)
echo "t_arm = 1e-08" > toggle.txt
echo "vdd = $&supply" >> toggle.txt
.endc
.end
