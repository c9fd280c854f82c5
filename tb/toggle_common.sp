* Toggle bench netlist: sensor armed at 10 ns over six chains toggling at 100 MHz

* SUPPLY
VDD vdd 0 {vdd}

* CONTROLS
VRST rst_src 0 PWL(0 {vdd} 10n {vdd} 10.05n 0)
VEN en_src 0 {vdd}
VRNG rng_src 0 {rng*vdd}
XBRST rst_src rst vdd 0 ringwell_tb_buf
XBEN en_src en vdd 0 ringwell_tb_buf
XBRNG rng_src rngp vdd 0 ringwell_tb_buf

* SENSOR
* The cells of ringwell sit at the top of the bench, so sign-off renames the drawn core's inner
* nodes as it extracts them
XIN rst en rngp arm armb rngi rngb vdd 0 ringwell_inputs
XCORE pb0 pb1 pb2 pb3 pb4 pb5 nb0 nb1 nb2 nb3 nb4 nb5 arm armb rngi rngb det detb vdd 0 ringwell_core
XOUT det detb arm flag vdd 0 ringwell_outbuf
CFLAG flag 0 50f

* CLOCKS
* The clock starts 8 ns before the release, so the sensor arms into running logic. Every chain
* takes the same phase, so each edge moves all six wells of a polarity the same way at once,
* which sums six heads' current on HEAD where opposite phases cancel part of it.
VCLK clk_src 0 PULSE(0 {vdd} 2n 50p 50p 4.95n 10n)

* MONITORED LOAD
XBIN0 clk_src in0 vdd 0 ringwell_tb_buf
XCH0 in0 out0 pb0 nb0 y5_0 y6_0 vdd 0 ringwell_load_chain
COUT0 out0 0 2f
XBIN1 clk_src in1 vdd 0 ringwell_tb_buf
XCH1 in1 out1 pb1 nb1 y5_1 y6_1 vdd 0 ringwell_load_chain
COUT1 out1 0 2f
XBIN2 clk_src in2 vdd 0 ringwell_tb_buf
XCH2 in2 out2 pb2 nb2 y5_2 y6_2 vdd 0 ringwell_load_chain
COUT2 out2 0 2f
XBIN3 clk_src in3 vdd 0 ringwell_tb_buf
XCH3 in3 out3 pb3 nb3 y5_3 y6_3 vdd 0 ringwell_load_chain
COUT3 out3 0 2f
XBIN4 clk_src in4 vdd 0 ringwell_tb_buf
XCH4 in4 out4 pb4 nb4 y5_4 y6_4 vdd 0 ringwell_load_chain
COUT4 out4 0 2f
XBIN5 clk_src in5 vdd 0 ringwell_tb_buf
XCH5 in5 out5 pb5 nb5 y5_5 y6_5 vdd 0 ringwell_load_chain
COUT5 out5 0 2f
