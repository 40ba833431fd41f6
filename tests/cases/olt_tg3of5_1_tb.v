`timescale 1ns / 1ps

module olt_tg3of5_1_tb;
  reg [4:0] v;
  wire y;
  integer i;

  olt_tg3of5_1 dut (.A(v[4]), .B(v[3]), .C(v[2]), .D(v[1]), .E(v[0]), .Y(y));

  initial begin
    for (i = 0; i < 32; i = i + 1) begin
      v = i;
      #1 $display("%b %b", v, y);
    end
    $finish;
  end
endmodule
