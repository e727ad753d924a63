// gravik_block: the routed sky130hs block of gate 8.
// Four gravik__and3or3_1 gates (three fed from the inputs, one fed by their
// outputs); the outputs of the first three each through a gravik__thinv_1
// (the threshold inverter) before its output buffer; every input and output
// through a sky130_fd_sc_hs__buf_2. So y0..y2 are the inverse of the gates'
// F, y3 is g3's F.
// With the define GRAVIK_HS_ONLY each gravik cell is an hs cell instead:
// a gate a sky130_fd_sc_hs__a311o_1 (same five inputs), a threshold inverter
// a sky130_fd_sc_hs__inv_1, so that the flow and its sign-off can run
// before the cells' views exist. gravik/block.tcl sets the define, and takes
// the gravik cells of the block from the module names here that have a
// cell description (labs/*/cell.tcl).
// Every instance is (* keep *) here and set_dont_touch in block/dont_touch.tcl.
`ifdef GRAVIK_HS_ONLY
`define GRAVIK_GATE(n, a, b, c, ct, dis, f) \
  sky130_fd_sc_hs__a311o_1 n (.A1(a), .A2(b), .A3(c), .B1(ct), .C1(dis), .X(f))
`define GRAVIK_THINV(n, a, y) \
  sky130_fd_sc_hs__inv_1 n (.A(a), .Y(y))
`else
`define GRAVIK_GATE(n, a, b, c, ct, dis, f) \
  gravik__and3or3_1 n (.A(a), .B(b), .C(c), .Ct(ct), .Dis(dis), .F(f))
`define GRAVIK_THINV(n, a, y) \
  gravik__thinv_1 n (.A(a), .Y(y))
`endif

module gravik_block (
  input  a,
  input  b,
  input  c,
  input  e,
  input  ct,
  input  dis,
  output y0,
  output y1,
  output y2,
  output y3
);
  wire a_i, b_i, c_i, e_i, ct_i, dis_i;
  wire f0, f1, f2, f3;
  wire n0, n1, n2;

  // input buffers
  (* keep *) sky130_fd_sc_hs__buf_2 ib_a   (.A(a),   .X(a_i));
  (* keep *) sky130_fd_sc_hs__buf_2 ib_b   (.A(b),   .X(b_i));
  (* keep *) sky130_fd_sc_hs__buf_2 ib_c   (.A(c),   .X(c_i));
  (* keep *) sky130_fd_sc_hs__buf_2 ib_e   (.A(e),   .X(e_i));
  (* keep *) sky130_fd_sc_hs__buf_2 ib_ct  (.A(ct),  .X(ct_i));
  (* keep *) sky130_fd_sc_hs__buf_2 ib_dis (.A(dis), .X(dis_i));

  // the gates
  (* keep *) `GRAVIK_GATE(g0, a_i, b_i, c_i, ct_i, dis_i, f0);
  (* keep *) `GRAVIK_GATE(g1, b_i, c_i, e_i, ct_i, dis_i, f1);
  (* keep *) `GRAVIK_GATE(g2, c_i, e_i, a_i, ct_i, dis_i, f2);
  (* keep *) `GRAVIK_GATE(g3, f0,  f1,  f2,  ct_i, dis_i, f3);

  // threshold inverters between gate outputs and their output buffers
  (* keep *) `GRAVIK_THINV(t0, f0, n0);
  (* keep *) `GRAVIK_THINV(t1, f1, n1);
  (* keep *) `GRAVIK_THINV(t2, f2, n2);

  // output buffers
  (* keep *) sky130_fd_sc_hs__buf_2 ob_0 (.A(n0), .X(y0));
  (* keep *) sky130_fd_sc_hs__buf_2 ob_1 (.A(n1), .X(y1));
  (* keep *) sky130_fd_sc_hs__buf_2 ob_2 (.A(n2), .X(y2));
  (* keep *) sky130_fd_sc_hs__buf_2 ob_3 (.A(f3), .X(y3));
endmodule
