module ringwell_ctrl (
    input logic clk;
endmodule
