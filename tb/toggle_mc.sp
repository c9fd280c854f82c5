* ringwell toggle mismatch bench
.include spice/ringwell_core.sp
.include spice/ringwell.sp
.include tb/load.sp
.include tb/drivers.sp
.include tb/toggle_common.sp

.control
set num_threads=1
save v(flag) v(vdd) v(xdut.xcore.headn) v(xdut.xcore.headp)
+ v(xdut.xcore.xhn0.sn) v(xdut.xcore.xhn1.sn) v(xdut.xcore.xhn2.sn) v(xdut.xcore.xhn3.sn) v(xdut.xcore.xhn4.sn) v(xdut.xcore.xhn5.sn)
+ v(xdut.xcore.xhp0.sp) v(xdut.xcore.xhp1.sp) v(xdut.xcore.xhp2.sp) v(xdut.xcore.xhp3.sp) v(xdut.xcore.xhp4.sp) v(xdut.xcore.xhp5.sp)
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

* HEAD NODES
* The largest move of any head's compared node while armed, from its lowest to its highest level
let sn_excursion_mv = 0
let sp_excursion_mv = 0
let swing = vecmax(v(xdut.xcore.xhn0.sn) * armed) - vecmin(v(xdut.xcore.xhn0.sn) + 10 * (1 - armed))
let sn_excursion_mv = max(sn_excursion_mv, 1e3 * swing)
let swing = vecmax(v(xdut.xcore.xhp0.sp) * armed) - vecmin(v(xdut.xcore.xhp0.sp) + 10 * (1 - armed))
let sp_excursion_mv = max(sp_excursion_mv, 1e3 * swing)
let swing = vecmax(v(xdut.xcore.xhn1.sn) * armed) - vecmin(v(xdut.xcore.xhn1.sn) + 10 * (1 - armed))
let sn_excursion_mv = max(sn_excursion_mv, 1e3 * swing)
let swing = vecmax(v(xdut.xcore.xhp1.sp) * armed) - vecmin(v(xdut.xcore.xhp1.sp) + 10 * (1 - armed))
let sp_excursion_mv = max(sp_excursion_mv, 1e3 * swing)
let swing = vecmax(v(xdut.xcore.xhn2.sn) * armed) - vecmin(v(xdut.xcore.xhn2.sn) + 10 * (1 - armed))
let sn_excursion_mv = max(sn_excursion_mv, 1e3 * swing)
let swing = vecmax(v(xdut.xcore.xhp2.sp) * armed) - vecmin(v(xdut.xcore.xhp2.sp) + 10 * (1 - armed))
let sp_excursion_mv = max(sp_excursion_mv, 1e3 * swing)
let swing = vecmax(v(xdut.xcore.xhn3.sn) * armed) - vecmin(v(xdut.xcore.xhn3.sn) + 10 * (1 - armed))
let sn_excursion_mv = max(sn_excursion_mv, 1e3 * swing)
let swing = vecmax(v(xdut.xcore.xhp3.sp) * armed) - vecmin(v(xdut.xcore.xhp3.sp) + 10 * (1 - armed))
let sp_excursion_mv = max(sp_excursion_mv, 1e3 * swing)
let swing = vecmax(v(xdut.xcore.xhn4.sn) * armed) - vecmin(v(xdut.xcore.xhn4.sn) + 10 * (1 - armed))
let sn_excursion_mv = max(sn_excursion_mv, 1e3 * swing)
let swing = vecmax(v(xdut.xcore.xhp4.sp) * armed) - vecmin(v(xdut.xcore.xhp4.sp) + 10 * (1 - armed))
let sp_excursion_mv = max(sp_excursion_mv, 1e3 * swing)
let swing = vecmax(v(xdut.xcore.xhn5.sn) * armed) - vecmin(v(xdut.xcore.xhn5.sn) + 10 * (1 - armed))
let sn_excursion_mv = max(sn_excursion_mv, 1e3 * swing)
let swing = vecmax(v(xdut.xcore.xhp5.sp) * armed) - vecmin(v(xdut.xcore.xhp5.sp) + 10 * (1 - armed))
let sp_excursion_mv = max(sp_excursion_mv, 1e3 * swing)
echo "sn_excursion_mv = $&sn_excursion_mv"
echo "sp_excursion_mv = $&sp_excursion_mv"
write toggle.raw v(flag)
echo "t_arm = 1e-08" > toggle.txt
echo "vdd = $&supply" >> toggle.txt
.endc
.end
