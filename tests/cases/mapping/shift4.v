// Four-stage shift register: registers only, for the Yosys mapping check.
module shift4 (
    input  wire clk,
    input  wire d,
    output wire q
);
    reg [3:0] stages;

    always @(posedge clk)
        stages <= {stages[2:0], d};

    assign q = stages[3];
endmodule
