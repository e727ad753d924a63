// gravik__and3or3_1: functional model of the crosstalk AND3-OR3 gate.
// Written by gravik/liberty.tcl (::gravik::liberty::verilog_model) from
// gravik__and3or3_1__tt_027C_1v80.lib: each path delay is that Liberty's cell_rise (A,B,C,Ct -> F,
// under the arc's `when` state) or cell_fall (Dis -> F) at input transition
// 0.1 ns and load 0.005 pF. F = !Dis & (Ct ? A|B|C : A&B&C); the protocol
// (inputs low while Dis is high, rising at most once per evaluation) is not
// checked by this model.
`timescale 1ns/1ps
module gravik__and3or3_1 (A, B, C, Ct, Dis, F);
  input A, B, C, Ct, Dis;
  output F;
  assign F = !Dis & (Ct ? (A | B | C) : (A & B & C));
  specify
    if (Ct && !B && !C) (A => F) = 0.248647;
    if (!Ct && B && C) (A => F) = 0.248703;
    if (Ct && !A && !C) (B => F) = 0.248897;
    if (!Ct && A && C) (B => F) = 0.248679;
    if (Ct && !A && !B) (C => F) = 0.248568;
    if (!Ct && A && B) (C => F) = 0.248711;
    if (A && !B && !C) (Ct => F) = 0.272612;
    (Dis => F) = 0.261064;
  endspecify
endmodule
