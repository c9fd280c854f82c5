// Port list of the controller as the datasheet tests read it.
module ringwell_ctrl #(
    parameter int POR_CYCLES  = 6000,   // RST held after power-on reset
    parameter int COUNT_WIDTH = 8
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en_req,                // clk domain
    output logic [COUNT_WIDTH-1:0] strike_count,
    output logic [3:0] spare,           // test port with a fixed width
    input  logic flag,                  // asynchronous
    output logic sensor_rst
);
    assign strike_count = '0;
    assign spare = '0;
    assign sensor_rst = 1'b1;
endmodule
