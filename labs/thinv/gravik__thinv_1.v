// gravik__thinv_1: functional model of the threshold inverter cell (combinational).
// Written by gravik/liberty.tcl (::gravik::liberty::verilog_model) from
// gravik__thinv_1__tt_027C_1v80.lib: each path delay is that Liberty's cell_rise / cell_fall
// of the arc (under its `when` state) at input transition 0.1 ns and load
// 0.005 pF. Y = !A (Liberty syntax).
`timescale 1ns/1ps
module gravik__thinv_1 (A, Y);
  input A;
  output Y;
  assign Y = !A;
  specify
    (A => Y) = (0.162587, 0.038057);
  endspecify
endmodule
