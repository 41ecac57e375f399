// Routed-style netlist cut short inside an instance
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
 clatchet_celem_x1 celem1 (.A(r1),
    .B(an1),
    .Y(c1));
 clatchet_inv_x1 ackinv1 (.A(c2),
    .Y(an1));
 clatchet_buf_x2 enbuf1 (.A(c1),
    .Y(en1));
 clatchet_latn_x1 \lat1[0]  (.CK(en1),
    .D(d[0]),
    .Q(\q1[0] ));
 clatchet_latn_x1 \lat1[1]  (.CK(en1),
    .D(d[1]),
    .Q(\q1