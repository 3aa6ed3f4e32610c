// rampart_buf_1 model

module rampart_buf_1 (A, A_N, Y, Y_N);
  input A, A_N;
  output Y, Y_N;

  assign Y = A;
  assign Y_N = ~A;
endmodule
