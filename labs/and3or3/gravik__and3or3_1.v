// gravik__and3or3_1: functional model of the AND3-OR3 cell (crosstalk).
// Written by gravik/liberty.tcl (::gravik::liberty::verilog_model) from
// gravik__and3or3_1__tt_027C_1v80.lib: each path delay is that Liberty's cell_rise / cell_fall
// of the arc (under its `when` state) at input transition 0.1 ns and load
// 0.005 pF. F = !Dis&((Ct&(A|B|C))|(!Ct&A&B&C)) (Liberty syntax).
// The protocol (inputs low while Dis is high, rising at most once per
// evaluation) is not checked by this model.
`timescale 1ns/1ps
module gravik__and3or3_1 (A, B, C, Ct, Dis, F);
  input A, B, C, Ct, Dis;
  output F;
  assign F = !Dis & (Ct ? (A | B | C) : (A & B & C));
  specify
    if (Ct && !B && !C) (A => F) = 0.248899;
    if (!Ct && B && C) (A => F) = 0.249191;
    if (Ct && !A && !C) (B => F) = 0.248815;
    if (!Ct && A && C) (B => F) = 0.249199;
    if (Ct && !A && !B) (C => F) = 0.248817;
    if (!Ct && A && B) (C => F) = 0.249199;
    if (A && !B && !C) (Ct => F) = 0.272884;
    (Dis => F) = 0.261017;
  endspecify
endmodule
