// Routed-style netlist of a two-stage pipeline without its C-elements, in the form of OpenROAD's write_verilog
module clatchet_pipeline (ack_in,
    ack_out,
    req_in,
    req_out,
    d,
    frame,
    q);
 input ack_in;
 output ack_out;
 input req_in;
 output req_out;
 input [1:0] d;
 output [1:0] frame;
 output [1:0] q;

 wire ack_mid;
 wire an1;
 wire an2;
 wire c1;
 wire c2;
 wire en1;
 wire en2;
 wire frame_const0;
 wire frame_const1;
 wire r1;
 wire r2;
 wire rd1;
 wire rd2;
 wire req_mid;
 wire \q1[0] ;
 wire \q1[1] ;

 clatchet_inv_x1 reqdly1_0 (.A(req_in),
    .Y(rd1));
 clatchet_inv_x1 reqdly1_1 (.A(rd1),
    .Y(r1));
 clatchet_inv_x1 ackinv1 (.A(c2),
    .Y(an1));
 clatchet_buf_x2 enbuf1 (.A(c1),
    .Y(en1));
 clatchet_latn_x1 \lat1[0]  (.CK(en1),
    .D(d[0]),
    .Q(\q1[0] ));
 clatchet_latn_x1 \lat1[1]  (.CK(en1),
    .D(d[1]),
    .Q(\q1[1] ));
 clatchet_inv_x1 reqdly2_0 (.A(c1),
    .Y(rd2));
 clatchet_inv_x1 reqdly2_1 (.A(rd2),
    .Y(r2));
 clatchet_inv_x1 ackinv2 (.A(ack_in),
    .Y(an2));
 clatchet_buf_x2 enbuf2 (.A(c2),
    .Y(en2));
 clatchet_latn_x1 \lat2[0]  (.CK(en2),
    .D(\q1[0] ),
    .Q(q[0]));
 clatchet_latn_x1 \lat2[1]  (.CK(en2),
    .D(\q1[1] ),
    .Q(q[1]));
 clatchet_tiehi tie0 (.H(frame_const0));
 clatchet_latn_x1 latframe0 (.CK(en2),
    .D(frame_const0),
    .Q(frame[1]));
 clatchet_tielo tie1 (.L(frame_const1));
 clatchet_latn_x1 latframe1 (.CK(en2),
    .D(frame_const1),
    .Q(frame[0]));
 clatchet_inv_x1 ackdrv0 (.A(c1),
    .Y(ack_mid));
 clatchet_inv_x4 ackdrv1 (.A(ack_mid),
    .Y(ack_out));
 clatchet_inv_x1 reqdrv0 (.A(c2),
    .Y(req_mid));
 clatchet_inv_x4 reqdrv1 (.A(req_mid),
    .Y(req_out));
 clatchet_tap TAP_TAPCELL_ROW_0_0 ();
 clatchet_tap TAP_TAPCELL_ROW_0_1 ();
 clatchet_tap TAP_TAPCELL_ROW_1_2 ();
 clatchet_tap TAP_TAPCELL_ROW_1_3 ();
 clatchet_fill_x16 FILLER_0_4 ();
 clatchet_fill_x4 FILLER_0_20 ();
 clatchet_fill_x4 FILLER_1_7 ();
 clatchet_fill_x1 FILLER_0_24 ();
 clatchet_fill_x1 FILLER_1_11 ();
 clatchet_fill_x1 FILLER_1_12 ();
endmodule
