// Shift register with a cleared stage, an enabled stage and a latch, for the Yosys mapping check.
module registers (
    input  wire clk,
    input  wire rst_n,
    input  wire en,
    input  wire gate,
    input  wire d,
    output wire q,
    output reg  cleared,
    output reg  held,
    output reg  latched
);
    reg [3:0] stages;

    always @(posedge clk)
        stages <= {stages[2:0], d};

    // asynchronous clear: dfrtp_4
    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            cleared <= 1'b0;
        else
            cleared <= stages[3];

    // enable: edfxtp_1
    always @(posedge clk)
        if (en)
            held <= stages[3];

    // transparent while gate is high: dlxtp_1
    always_latch
        if (gate)
            latched <= d;

    assign q = stages[3];
endmodule
