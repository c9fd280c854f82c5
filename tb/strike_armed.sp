* ringwell strike bench, armed for a long time
.include spice/ringwell_core.sp

* RESET
* RST stays low, so the operating point is the armed state that any long armed time reaches: each
* sense gate sits where its hold device balances whatever leaks from it. The latches are held in
* their armed state while the operating point is found, since a node set left them flipped.
VRST rst_src 0 0
.ic v(xcore.headn)={vdd} v(det)=0 v(xcore.headp)=0 v(detb)={vdd}

.include tb/strike_common.sp
