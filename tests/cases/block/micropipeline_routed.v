// Routed netlist of the block from make block (block/write_netlist.tcl), kept with the logs beside it as one recorded run
module clatchet_micropipeline (ack_in,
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
 input [3:0] d;
 output [1:0] frame;
 output [3:0] q;

 wire ack_mid;
 wire an1;
 wire an2;
 wire an3;
 wire an4;
 wire an5;
 wire an6;
 wire c1;
 wire c2;
 wire c3;
 wire c4;
 wire c5;
 wire c6;
 wire en1;
 wire en2;
 wire en3;
 wire en4;
 wire en5;
 wire en6;
 wire frame_const0;
 wire frame_const1;
 wire q1_0;
 wire q1_1;
 wire q1_2;
 wire q1_3;
 wire q2_0;
 wire q2_1;
 wire q2_2;
 wire q2_3;
 wire q3_0;
 wire q3_1;
 wire q3_2;
 wire q3_3;
 wire q4_0;
 wire q4_1;
 wire q4_2;
 wire q4_3;
 wire q5_0;
 wire q5_1;
 wire q5_2;
 wire q5_3;
 wire r1;
 wire r2;
 wire r3;
 wire r4;
 wire r5;
 wire r6;
 wire rd1;
 wire rd2;
 wire rd3;
 wire rd4;
 wire rd5;
 wire rd6;
 wire req_mid;

 clatchet_fill_x16 FILLER_0_1 ();
 clatchet_fill_x4 FILLER_0_103 ();
 clatchet_fill_x16 FILLER_0_17 ();
 clatchet_fill_x4 FILLER_0_33 ();
 clatchet_fill_x1 FILLER_0_37 ();
 clatchet_fill_x1 FILLER_0_38 ();
 clatchet_fill_x1 FILLER_0_39 ();
 clatchet_fill_x16 FILLER_0_41 ();
 clatchet_fill_x1 FILLER_0_57 ();
 clatchet_fill_x4 FILLER_0_72 ();
 clatchet_fill_x1 FILLER_0_76 ();
 clatchet_fill_x16 FILLER_0_87 ();
 clatchet_fill_x16 FILLER_1_1 ();
 clatchet_fill_x1 FILLER_1_105 ();
 clatchet_fill_x1 FILLER_1_106 ();
 clatchet_fill_x16 FILLER_1_17 ();
 clatchet_fill_x16 FILLER_1_33 ();
 clatchet_fill_x4 FILLER_1_49 ();
 clatchet_fill_x4 FILLER_1_53 ();
 clatchet_fill_x1 FILLER_1_57 ();
 clatchet_fill_x1 FILLER_1_58 ();
 clatchet_fill_x1 FILLER_1_59 ();
 clatchet_fill_x4 FILLER_1_74 ();
 clatchet_fill_x1 FILLER_1_78 ();
 clatchet_fill_x1 FILLER_1_79 ();
 clatchet_fill_x1 FILLER_1_81 ();
 clatchet_fill_x1 FILLER_1_82 ();
 clatchet_fill_x16 FILLER_1_89 ();
 clatchet_fill_x1 FILLER_2_106 ();
 clatchet_fill_x16 FILLER_2_18 ();
 clatchet_fill_x4 FILLER_2_34 ();
 clatchet_fill_x1 FILLER_2_38 ();
 clatchet_fill_x1 FILLER_2_39 ();
 clatchet_fill_x1 FILLER_2_4 ();
 clatchet_fill_x16 FILLER_2_41 ();
 clatchet_fill_x1 FILLER_2_5 ();
 clatchet_fill_x1 FILLER_2_57 ();
 clatchet_fill_x1 FILLER_2_58 ();
 clatchet_fill_x1 FILLER_2_6 ();
 clatchet_fill_x16 FILLER_2_65 ();
 clatchet_fill_x4 FILLER_2_81 ();
 clatchet_fill_x1 FILLER_2_85 ();
 clatchet_fill_x1 FILLER_3_10 ();
 clatchet_fill_x1 FILLER_3_106 ();
 clatchet_fill_x1 FILLER_3_11 ();
 clatchet_fill_x1 FILLER_3_12 ();
 clatchet_fill_x1 FILLER_3_53 ();
 clatchet_fill_x1 FILLER_3_54 ();
 clatchet_fill_x1 FILLER_3_63 ();
 clatchet_fill_x4 FILLER_3_67 ();
 clatchet_fill_x4 FILLER_3_71 ();
 clatchet_fill_x4 FILLER_3_75 ();
 clatchet_fill_x1 FILLER_3_79 ();
 clatchet_fill_x4 FILLER_3_81 ();
 clatchet_fill_x1 FILLER_3_85 ();
 clatchet_fill_x4 FILLER_4_1 ();
 clatchet_fill_x1 FILLER_4_106 ();
 clatchet_fill_x4 FILLER_4_13 ();
 clatchet_fill_x4 FILLER_4_17 ();
 clatchet_fill_x1 FILLER_4_21 ();
 clatchet_fill_x4 FILLER_4_31 ();
 clatchet_fill_x4 FILLER_4_35 ();
 clatchet_fill_x1 FILLER_4_39 ();
 clatchet_fill_x4 FILLER_4_47 ();
 clatchet_fill_x1 FILLER_4_5 ();
 clatchet_fill_x4 FILLER_4_51 ();
 clatchet_fill_x1 FILLER_4_55 ();
 clatchet_fill_x1 FILLER_4_56 ();
 clatchet_fill_x1 FILLER_4_57 ();
 clatchet_fill_x1 FILLER_4_6 ();
 clatchet_fill_x4 FILLER_4_64 ();
 clatchet_fill_x4 FILLER_4_88 ();
 clatchet_fill_x1 FILLER_5_1 ();
 clatchet_fill_x4 FILLER_5_101 ();
 clatchet_fill_x1 FILLER_5_105 ();
 clatchet_fill_x1 FILLER_5_106 ();
 clatchet_fill_x4 FILLER_5_17 ();
 clatchet_fill_x1 FILLER_5_2 ();
 clatchet_fill_x4 FILLER_5_35 ();
 clatchet_fill_x1 FILLER_5_39 ();
 clatchet_fill_x4 FILLER_5_54 ();
 clatchet_fill_x4 FILLER_5_72 ();
 clatchet_fill_x4 FILLER_5_76 ();
 clatchet_fill_x16 FILLER_5_81 ();
 clatchet_fill_x4 FILLER_5_97 ();
 clatchet_fill_x1 FILLER_6_1 ();
 clatchet_fill_x4 FILLER_6_17 ();
 clatchet_fill_x1 FILLER_6_2 ();
 clatchet_fill_x4 FILLER_6_35 ();
 clatchet_fill_x1 FILLER_6_39 ();
 clatchet_fill_x1 FILLER_6_55 ();
 clatchet_fill_x1 FILLER_6_56 ();
 clatchet_fill_x1 FILLER_6_71 ();
 clatchet_fill_x1 FILLER_6_72 ();
 clatchet_fill_x1 FILLER_6_73 ();
 clatchet_fill_x4 FILLER_6_88 ();
 clatchet_fill_x1 FILLER_6_92 ();
 clatchet_fill_x1 FILLER_7_1 ();
 clatchet_fill_x1 FILLER_7_106 ();
 clatchet_fill_x1 FILLER_7_18 ();
 clatchet_fill_x1 FILLER_7_19 ();
 clatchet_fill_x1 FILLER_7_2 ();
 clatchet_fill_x1 FILLER_7_20 ();
 clatchet_fill_x1 FILLER_7_3 ();
 clatchet_fill_x1 FILLER_7_35 ();
 clatchet_fill_x1 FILLER_7_36 ();
 clatchet_fill_x1 FILLER_7_37 ();
 clatchet_fill_x4 FILLER_7_81 ();
 clatchet_fill_x4 FILLER_7_85 ();
 clatchet_fill_x1 FILLER_7_89 ();
 clatchet_fill_x1 FILLER_7_90 ();
 clatchet_fill_x1 FILLER_7_91 ();
 clatchet_fill_x1 FILLER_8_1 ();
 clatchet_fill_x1 FILLER_8_106 ();
 clatchet_fill_x4 FILLER_8_17 ();
 clatchet_fill_x1 FILLER_8_2 ();
 clatchet_fill_x4 FILLER_8_35 ();
 clatchet_fill_x1 FILLER_8_39 ();
 clatchet_fill_x1 FILLER_8_55 ();
 clatchet_fill_x1 FILLER_8_56 ();
 clatchet_fill_x1 FILLER_8_71 ();
 clatchet_fill_x1 FILLER_8_72 ();
 clatchet_fill_x1 FILLER_8_73 ();
 clatchet_fill_x4 FILLER_8_88 ();
 clatchet_fill_x16 FILLER_9_1 ();
 clatchet_fill_x4 FILLER_9_101 ();
 clatchet_fill_x1 FILLER_9_105 ();
 clatchet_fill_x1 FILLER_9_106 ();
 clatchet_fill_x16 FILLER_9_17 ();
 clatchet_fill_x4 FILLER_9_33 ();
 clatchet_fill_x1 FILLER_9_37 ();
 clatchet_fill_x1 FILLER_9_38 ();
 clatchet_fill_x1 FILLER_9_39 ();
 clatchet_fill_x16 FILLER_9_41 ();
 clatchet_fill_x16 FILLER_9_57 ();
 clatchet_fill_x4 FILLER_9_73 ();
 clatchet_fill_x1 FILLER_9_77 ();
 clatchet_fill_x1 FILLER_9_78 ();
 clatchet_fill_x1 FILLER_9_79 ();
 clatchet_fill_x16 FILLER_9_81 ();
 clatchet_fill_x4 FILLER_9_97 ();
 clatchet_tap PHY_EDGE_ROW_0_Left_10 ();
 clatchet_tap PHY_EDGE_ROW_0_Right_0 ();
 clatchet_tap PHY_EDGE_ROW_1_Left_11 ();
 clatchet_tap PHY_EDGE_ROW_1_Right_1 ();
 clatchet_tap PHY_EDGE_ROW_2_Left_12 ();
 clatchet_tap PHY_EDGE_ROW_2_Right_2 ();
 clatchet_tap PHY_EDGE_ROW_3_Left_13 ();
 clatchet_tap PHY_EDGE_ROW_3_Right_3 ();
 clatchet_tap PHY_EDGE_ROW_4_Left_14 ();
 clatchet_tap PHY_EDGE_ROW_4_Right_4 ();
 clatchet_tap PHY_EDGE_ROW_5_Left_15 ();
 clatchet_tap PHY_EDGE_ROW_5_Right_5 ();
 clatchet_tap PHY_EDGE_ROW_6_Left_16 ();
 clatchet_tap PHY_EDGE_ROW_6_Right_6 ();
 clatchet_tap PHY_EDGE_ROW_7_Left_17 ();
 clatchet_tap PHY_EDGE_ROW_7_Right_7 ();
 clatchet_tap PHY_EDGE_ROW_8_Left_18 ();
 clatchet_tap PHY_EDGE_ROW_8_Right_8 ();
 clatchet_tap PHY_EDGE_ROW_9_Left_19 ();
 clatchet_tap PHY_EDGE_ROW_9_Right_9 ();
 clatchet_tap TAP_TAPCELL_ROW_0_20 ();
 clatchet_tap TAP_TAPCELL_ROW_0_21 ();
 clatchet_tap TAP_TAPCELL_ROW_1_22 ();
 clatchet_tap TAP_TAPCELL_ROW_2_23 ();
 clatchet_tap TAP_TAPCELL_ROW_3_24 ();
 clatchet_tap TAP_TAPCELL_ROW_4_25 ();
 clatchet_tap TAP_TAPCELL_ROW_5_26 ();
 clatchet_tap TAP_TAPCELL_ROW_6_27 ();
 clatchet_tap TAP_TAPCELL_ROW_7_28 ();
 clatchet_tap TAP_TAPCELL_ROW_8_29 ();
 clatchet_tap TAP_TAPCELL_ROW_9_30 ();
 clatchet_tap TAP_TAPCELL_ROW_9_31 ();
 clatchet_inv_x1 ackdrv0 (.A(c1),
    .Y(ack_mid));
 clatchet_inv_x4 ackdrv1 (.A(ack_mid),
    .Y(ack_out));
 clatchet_inv_x1 ackinv1 (.A(c2),
    .Y(an1));
 clatchet_inv_x1 ackinv2 (.A(c3),
    .Y(an2));
 clatchet_inv_x1 ackinv3 (.A(c4),
    .Y(an3));
 clatchet_inv_x1 ackinv4 (.A(c5),
    .Y(an4));
 clatchet_inv_x1 ackinv5 (.A(c6),
    .Y(an5));
 clatchet_inv_x1 ackinv6 (.A(ack_in),
    .Y(an6));
 clatchet_celem_x1 celem1 (.A(r1),
    .B(an1),
    .Y(c1));
 clatchet_celem_x1 celem2 (.A(r2),
    .B(an2),
    .Y(c2));
 clatchet_celem_x1 celem3 (.A(r3),
    .B(an3),
    .Y(c3));
 clatchet_celem_x1 celem4 (.A(r4),
    .B(an4),
    .Y(c4));
 clatchet_celem_x1 celem5 (.A(r5),
    .B(an5),
    .Y(c5));
 clatchet_celem_x1 celem6 (.A(r6),
    .B(an6),
    .Y(c6));
 clatchet_buf_x2 enbuf1 (.A(c1),
    .Y(en1));
 clatchet_buf_x2 enbuf2 (.A(c2),
    .Y(en2));
 clatchet_buf_x2 enbuf3 (.A(c3),
    .Y(en3));
 clatchet_buf_x2 enbuf4 (.A(c4),
    .Y(en4));
 clatchet_buf_x2 enbuf5 (.A(c5),
    .Y(en5));
 clatchet_buf_x2 enbuf6 (.A(c6),
    .Y(en6));
 clatchet_latn_x1 lat1_0 (.D(d[0]),
    .CK(en1),
    .Q(q1_0));
 clatchet_latn_x1 lat1_1 (.D(d[1]),
    .CK(en1),
    .Q(q1_1));
 clatchet_latn_x1 lat1_2 (.D(d[2]),
    .CK(en1),
    .Q(q1_2));
 clatchet_latn_x1 lat1_3 (.D(d[3]),
    .CK(en1),
    .Q(q1_3));
 clatchet_latn_x1 lat2_0 (.D(q1_0),
    .CK(en2),
    .Q(q2_0));
 clatchet_latn_x1 lat2_1 (.D(q1_1),
    .CK(en2),
    .Q(q2_1));
 clatchet_latn_x1 lat2_2 (.D(q1_2),
    .CK(en2),
    .Q(q2_2));
 clatchet_latn_x1 lat2_3 (.D(q1_3),
    .CK(en2),
    .Q(q2_3));
 clatchet_latn_x1 lat3_0 (.D(q2_0),
    .CK(en3),
    .Q(q3_0));
 clatchet_latn_x1 lat3_1 (.D(q2_1),
    .CK(en3),
    .Q(q3_1));
 clatchet_latn_x1 lat3_2 (.D(q2_2),
    .CK(en3),
    .Q(q3_2));
 clatchet_latn_x1 lat3_3 (.D(q2_3),
    .CK(en3),
    .Q(q3_3));
 clatchet_latn_x1 lat4_0 (.D(q3_0),
    .CK(en4),
    .Q(q4_0));
 clatchet_latn_x1 lat4_1 (.D(q3_1),
    .CK(en4),
    .Q(q4_1));
 clatchet_latn_x1 lat4_2 (.D(q3_2),
    .CK(en4),
    .Q(q4_2));
 clatchet_latn_x1 lat4_3 (.D(q3_3),
    .CK(en4),
    .Q(q4_3));
 clatchet_latn_x1 lat5_0 (.D(q4_0),
    .CK(en5),
    .Q(q5_0));
 clatchet_latn_x1 lat5_1 (.D(q4_1),
    .CK(en5),
    .Q(q5_1));
 clatchet_latn_x1 lat5_2 (.D(q4_2),
    .CK(en5),
    .Q(q5_2));
 clatchet_latn_x1 lat5_3 (.D(q4_3),
    .CK(en5),
    .Q(q5_3));
 clatchet_latn_x1 lat6_0 (.D(q5_0),
    .CK(en6),
    .Q(q[0]));
 clatchet_latn_x1 lat6_1 (.D(q5_1),
    .CK(en6),
    .Q(q[1]));
 clatchet_latn_x1 lat6_2 (.D(q5_2),
    .CK(en6),
    .Q(q[2]));
 clatchet_latn_x1 lat6_3 (.D(q5_3),
    .CK(en6),
    .Q(q[3]));
 clatchet_latn_x1 latframe0 (.D(frame_const0),
    .CK(en6),
    .Q(frame[1]));
 clatchet_latn_x1 latframe1 (.D(frame_const1),
    .CK(en6),
    .Q(frame[0]));
 clatchet_inv_x1 reqdly1_0 (.A(req_in),
    .Y(rd1));
 clatchet_inv_x1 reqdly1_1 (.A(rd1),
    .Y(r1));
 clatchet_inv_x1 reqdly2_0 (.A(c1),
    .Y(rd2));
 clatchet_inv_x1 reqdly2_1 (.A(rd2),
    .Y(r2));
 clatchet_inv_x1 reqdly3_0 (.A(c2),
    .Y(rd3));
 clatchet_inv_x1 reqdly3_1 (.A(rd3),
    .Y(r3));
 clatchet_inv_x1 reqdly4_0 (.A(c3),
    .Y(rd4));
 clatchet_inv_x1 reqdly4_1 (.A(rd4),
    .Y(r4));
 clatchet_inv_x1 reqdly5_0 (.A(c4),
    .Y(rd5));
 clatchet_inv_x1 reqdly5_1 (.A(rd5),
    .Y(r5));
 clatchet_inv_x1 reqdly6_0 (.A(c5),
    .Y(rd6));
 clatchet_inv_x1 reqdly6_1 (.A(rd6),
    .Y(r6));
 clatchet_inv_x1 reqdrv0 (.A(c6),
    .Y(req_mid));
 clatchet_inv_x4 reqdrv1 (.A(req_mid),
    .Y(req_out));
 clatchet_tiehi tie0 (.H(frame_const0));
 clatchet_tielo tie1 (.L(frame_const1));
endmodule
