// The majority function of fscl_maj3_1, for the kit's cells beside it.
module kit_maj3 (
    input  a,
    input  b,
    input  c,
    output y
);
  assign y = a & b | a & c | b & c;
endmodule
