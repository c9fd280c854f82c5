* ringwell toggle mismatch bench
.include spice/ringwell_core.sp
.include tb/load.sp
.include tb/drivers.sp
.include tb/toggle_common.sp

.control
set num_threads=1
save v(flag) v(vdd) v(xcore.headn) v(xcore.headp)
+ v(xcore.xhn0.sn) v(xcore.xhn1.sn) v(xcore.xhn2.sn) v(xcore.xhn3.sn) v(xcore.xhn4.sn) v(xcore.xhn5.sn)
+ v(xcore.xhp0.sp) v(xcore.xhp1.sp) v(xcore.xhp2.sp) v(xcore.xhp3.sp) v(xcore.xhp4.sp) v(xcore.xhp5.sp)
* Steps of at most 1 ns read each head's SN and SP excursion within 2 % of 200 ps steps at ff
tran 10p 210n 0 1n
let supply = v(vdd)[0]

* HEAD MARGINS
* How far each HEAD came toward its trip while armed, so mismatch shows as a spread even where
* no sample flags
let armed = time ge 12n
let headn_drop_v = supply - vecmin(v(xcore.headn) + 10 * (1 - armed))
let headp_rise_v = vecmax(v(xcore.headp) * armed)
echo "headn_drop_v = $&headn_drop_v"
echo "headp_rise_v = $&headp_rise_v"

* HEAD NODES
* The largest move of any head's compared node while armed, from its lowest to its highest level
let sn_excursion_mv = 0
let sp_excursion_mv = 0
let swing = vecmax(v(xcore.xhn0.sn) * armed) - vecmin(v(xcore.xhn0.sn) + 10 * (1 - armed))
let sn_excursion_mv = max(sn_excursion_mv, 1e3 * swing)
let swing = vecmax(v(xcore.xhp0.sp) * armed) - vecmin(v(xcore.xhp0.sp) + 10 * (1 - armed))
let sp_excursion_mv = max(sp_excursion_mv, 1e3 * swing)
let swing = vecmax(v(xcore.xhn1.sn) * armed) - vecmin(v(xcore.xhn1.sn) + 10 * (1 - armed))
let sn_excursion_mv = max(sn_excursion_mv, 1e3 * swing)
let swing = vecmax(v(xcore.xhp1.sp) * armed) - vecmin(v(xcore.xhp1.sp) + 10 * (1 - armed))
let sp_excursion_mv = max(sp_excursion_mv, 1e3 * swing)
let swing = vecmax(v(xcore.xhn2.sn) * armed) - vecmin(v(xcore.xhn2.sn) + 10 * (1 - armed))
let sn_excursion_mv = max(sn_excursion_mv, 1e3 * swing)
let swing = vecmax(v(xcore.xhp2.sp) * armed) - vecmin(v(xcore.xhp2.sp) + 10 * (1 - armed))
let sp_excursion_mv = max(sp_excursion_mv, 1e3 * swing)
let swing = vecmax(v(xcore.xhn3.sn) * armed) - vecmin(v(xcore.xhn3.sn) + 10 * (1 - armed))
let sn_excursion_mv = max(sn_excursion_mv, 1e3 * swing)
let swing = vecmax(v(xcore.xhp3.sp) * armed) - vecmin(v(xcore.xhp3.sp) + 10 * (1 - armed))
let sp_excursion_mv = max(sp_excursion_mv, 1e3 * swing)
let swing = vecmax(v(xcore.xhn4.sn) * armed) - vecmin(v(xcore.xhn4.sn) + 10 * (1 - armed))
let sn_excursion_mv = max(sn_excursion_mv, 1e3 * swing)
let swing = vecmax(v(xcore.xhp4.sp) * armed) - vecmin(v(xcore.xhp4.sp) + 10 * (1 - armed))
let sp_excursion_mv = max(sp_excursion_mv, 1e3 * swing)
let swing = vecmax(v(xcore.xhn5.sn) * armed) - vecmin(v(xcore.xhn5.sn) + 10 * (1 - armed))
let sn_excursion_mv = max(sn_excursion_mv, 1e3 * swing)
let swing = vecmax(v(xcore.xhp5.sp) * armed) - vecmin(v(xcore.xhp5.sp) + 10 * (1 - armed))
let sp_excursion_mv = max(sp_excursion_mv, 1e3 * swing)
echo "sn_excursion_mv = $&sn_excursion_mv"
echo "sp_excursion_mv = $&sp_excursion_mv"
write toggle.raw v(flag)
echo "t_arm = 1e-08" > toggle.txt
echo "vdd = $&supply" >> toggle.txt
.endc
.end
