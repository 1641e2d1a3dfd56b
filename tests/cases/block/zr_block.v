// Smoke-test block: every logic cell of zaffre_rail at least twice, with
// fan-out, a tie feeding logic and two chains of mixed drive strength.
// Power pins are left to the flow's global connections.
module zr_block (a, b, y0, y1, x0, x1, hi, lo, w, z, q0, q1);
  input a, b;
  output y0, y1, x0, x1, hi, lo, w, z, q0, q1;
  wire n1, n2, n3, n4, n5, n6, n7, n8, n9, t0, t1;

  // chain a: inv_1 -> buf_2 -> inv_4 -> buf_8
  zr_inv_1   u1  (.A(a),  .Y(n1));
  zr_buf_2   u2  (.A(n1), .X(n2));
  zr_inv_4   u3  (.A(n2), .Y(n3));
  zr_buf_8   u4  (.A(n3), .X(y0));
  // chain b: buf_2 -> inv_1 -> buf_8 -> inv_4
  zr_buf_2   u5  (.A(b),  .X(n4));
  zr_inv_1   u6  (.A(n4), .Y(n5));
  zr_buf_8   u7  (.A(n5), .X(n6));
  zr_inv_4   u8  (.A(n6), .Y(y1));
  // fan-out from both chains
  zr_inv_1   u9  (.A(n3), .Y(x0));
  zr_buf_2   u10 (.A(n6), .X(n7));
  zr_inv_1   u11 (.A(n7), .Y(x1));
  // ties: one to a port, one into logic
  zr_tiehi_1 u12 (.HI(hi));
  zr_tielo_1 u13 (.LO(lo));
  zr_tiehi_1 u14 (.HI(t0));
  zr_inv_4   u15 (.A(t0), .Y(w));
  zr_tielo_1 u16 (.LO(t1));
  zr_buf_8   u17 (.A(t1), .X(z));
  // XOR2/XNOR2 at both drives, fed from both chains
  zr_xor2_1  u18 (.A(n1), .B(n4), .Y(n8));
  zr_xnor2_2 u19 (.A(n8), .B(n5), .Y(q0));
  zr_xnor2_1 u20 (.A(a),  .B(b),  .Y(n9));
  zr_xor2_2  u21 (.A(n9), .B(n2), .Y(q1));
endmodule
