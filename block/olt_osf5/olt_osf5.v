// olt_osf5: eight binary five-tap median channels
//
// Each channel shifts din[i] through a five-flop window; olt_tg3of5_1 takes the majority
// (the median of five binary samples) and a sixth flop registers it onto dout[i].
// The cells are instantiated by name; sg13g2_dfrbpq_1 stands in until olt_dff_1 is drawn.

module olt_osf5 (
    input  wire       clk,
    input  wire       rst_n,
    input  wire [7:0] din,
    output wire [7:0] dout
);

    genvar i;
    generate
        for (i = 0; i < 8; i = i + 1) begin : ch
            wire [4:0] tap;
            wire       median;

            sg13g2_dfrbpq_1 win0 (.CLK(clk), .RESET_B(rst_n), .D(din[i]), .Q(tap[0]));
            sg13g2_dfrbpq_1 win1 (.CLK(clk), .RESET_B(rst_n), .D(tap[0]), .Q(tap[1]));
            sg13g2_dfrbpq_1 win2 (.CLK(clk), .RESET_B(rst_n), .D(tap[1]), .Q(tap[2]));
            sg13g2_dfrbpq_1 win3 (.CLK(clk), .RESET_B(rst_n), .D(tap[2]), .Q(tap[3]));
            sg13g2_dfrbpq_1 win4 (.CLK(clk), .RESET_B(rst_n), .D(tap[3]), .Q(tap[4]));

            olt_tg3of5_1 vote (.A(tap[0]), .B(tap[1]), .C(tap[2]), .D(tap[3]), .E(tap[4]), .Y(median));

            sg13g2_dfrbpq_1 out (.CLK(clk), .RESET_B(rst_n), .D(median), .Q(dout[i]));
        end
    endgenerate

endmodule
