// olt_osf5: eight binary five-tap median channels
//
// Each channel shifts din[i] through a five-flop window; olt_tg3of5_1 takes the majority
// (the median of five binary samples) and a sixth flop registers it onto dout[i].
// The flops have no reset: dout[i] is the median of the last five samples from the sixth rising
// edge of clk on. The cells are instantiated by name.

module olt_osf5 (
    input  wire       clk,
    input  wire [7:0] din,
    output wire [7:0] dout
);

    genvar i;
    generate
        for (i = 0; i < 8; i = i + 1) begin : ch
            wire [4:0] tap;
            wire       median;

            olt_dff_1 win0 (.CLK(clk), .D(din[i]), .Q(tap[0]));
            olt_dff_1 win1 (.CLK(clk), .D(tap[0]), .Q(tap[1]));
            olt_dff_1 win2 (.CLK(clk), .D(tap[1]), .Q(tap[2]));
            olt_dff_1 win3 (.CLK(clk), .D(tap[2]), .Q(tap[3]));
            olt_dff_1 win4 (.CLK(clk), .D(tap[3]), .Q(tap[4]));

            olt_tg3of5_1 vote (.A(tap[0]), .B(tap[1]), .C(tap[2]), .D(tap[3]), .E(tap[4]), .Y(median));

            olt_dff_1 out (.CLK(clk), .D(median), .Q(dout[i]));
        end
    endgenerate

endmodule
