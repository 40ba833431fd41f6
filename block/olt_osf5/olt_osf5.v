// olt_osf5: eight binary five-tap median channels
//
// Each channel takes din[i] through olt_dly2_1, which holds the data input past the clock tree's
// insertion delay, and shifts it through a five-flop window; olt_tg3of5_1 takes the majority (the median
// of five binary samples) and a sixth flop registers it onto dout[i]. olt_pdly4_1 gives channel 0's
// output again on dout_dly, delayed by dsel + 1 delay units; dsel is a setting, held steady while the
// block runs. The flops have no reset: dout[i] is the median of the last five samples from the sixth
// rising edge of clk on. The cells are instantiated by name.

module olt_osf5 (
    input  wire       clk,
    input  wire [7:0] din,
    input  wire [1:0] dsel,
    output wire [7:0] dout,
    output wire       dout_dly
);

    genvar i;
    generate
        for (i = 0; i < 8; i = i + 1) begin : ch
            wire       held;
            wire [4:0] tap;
            wire       median;

            olt_dly2_1 hold (.A(din[i]), .X(held));

            olt_dff_1 win0 (.CLK(clk), .D(held), .Q(tap[0]));
            olt_dff_1 win1 (.CLK(clk), .D(tap[0]), .Q(tap[1]));
            olt_dff_1 win2 (.CLK(clk), .D(tap[1]), .Q(tap[2]));
            olt_dff_1 win3 (.CLK(clk), .D(tap[2]), .Q(tap[3]));
            olt_dff_1 win4 (.CLK(clk), .D(tap[3]), .Q(tap[4]));

            olt_tg3of5_1 vote (.A(tap[0]), .B(tap[1]), .C(tap[2]), .D(tap[3]), .E(tap[4]), .Y(median));

            olt_dff_1 out (.CLK(clk), .D(median), .Q(dout[i]));
        end
    endgenerate

    olt_pdly4_1 delay (.A(dout[0]), .S0(dsel[0]), .S1(dsel[1]), .X(dout_dly));

endmodule
