module tiny (a,
    b,
    c,
    y,
    z);
 input a;
 input b;
 input c;
 output y;
 output z;

 wire n1;
 always @(posedge a) n1 <= b;

 cohard_inv_1 first (.A(a),
    .Y(n1));
 cohard_xor2_1 last (.A(n1),
    .B(b),
    .Y(y));
 cohard_inv_1 other (.A(c),
    .Y(z));
 cohard_tap_1 TAP_1 ();
 cohard_fill_1 FILLER_1 ();
 cohard_fill_1 FILLER_2 ();
endmodule
