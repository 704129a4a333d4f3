// 4-bit counter with a synchronous enable and an asynchronous active-low clear, for the Yosys mapping check.
module counter (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       en,
    output reg  [3:0] count
);
    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            count <= 4'd0;
        else if (en)
            count <= count + 4'd1;
endmodule
