module inv_block (a,
    y);
 input a;
 output y;

 cohard_inv_1 only (.A(a),
    .Y(y));
endmodule
