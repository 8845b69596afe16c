module gaterail_ctrl (input logic clk;
endmodule
