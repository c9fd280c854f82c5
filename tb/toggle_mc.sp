* ringwell toggle mismatch bench
.include spice/ringwell_core.sp
.include spice/ringwell.sp
.include tb/load.sp
.include tb/drivers.sp
.include tb/toggle_common.sp

.control
set num_threads=1
save v(flag) v(vdd) v(xdut.xcore.headn) v(xdut.xcore.headp)
* Steps of at most 200 ps read each HEAD's excursion within 1 % of 50 ps steps at ff
tran 10p 210n 0 200p
let supply = v(vdd)[0]

* HEAD MARGINS
* How far each HEAD came toward its trip while armed, so mismatch shows as a spread even where
* no sample flags
let armed = time ge 12n
let headn_drop_v = supply - vecmin(v(xdut.xcore.headn) + 10 * (1 - armed))
let headp_rise_v = vecmax(v(xdut.xcore.headp) * armed)
echo "headn_drop_v = $&headn_drop_v"
echo "headp_rise_v = $&headp_rise_v"
write toggle.raw v(flag)
echo "t_arm = 1e-08" > toggle.txt
echo "vdd = $&supply" >> toggle.txt
.endc
.end
