// Pairs bench
// Drives the models of DFFR, DLAT and FA with whole and broken input pairs, and prints one line
// for each check, ending in ok or wrong.

`timescale 1ns/1ps

module pairs_bench;
  reg d, d_n, clk, clk_n, rst, rst_n, a, a_n, b, b_n, ci, ci_n;
  wire q, q_n, latched, latched_n, s, s_n, co, co_n;

  rampart_dffr_1 flop (.D(d), .D_N(d_n), .CLK(clk), .CLK_N(clk_n), .RST(rst), .RST_N(rst_n), .Q(q), .Q_N(q_n),
                       .VBN(1'b0), .VBP(1'b0));
  rampart_dlat_1 latch (.D(d), .D_N(d_n), .CLK(clk), .CLK_N(clk_n), .Q(latched), .Q_N(latched_n),
                        .VBN(1'b0), .VBP(1'b0));
  rampart_fa_1 adder (.A(a), .A_N(a_n), .B(b), .B_N(b_n), .CI(ci), .CI_N(ci_n), .S(s), .S_N(s_n), .CO(co),
                      .CO_N(co_n), .VBN(1'b0), .VBP(1'b0));

  task check(input [8*48-1:0] what, input found, input wanted);
    $display("check %0s: %b, wanted %b, %0s", what, found, wanted, found === wanted ? "ok" : "wrong");
  endtask

  initial begin

    // Reset with the clock low
    d = 1; d_n = 0; clk = 0; clk_n = 1; rst = 1; rst_n = 0;
    a = 1; a_n = 0; b = 1; b_n = 0; ci = 0; ci_n = 1;
    #10 check("reset Q", q, 1'b0);
    check("reset Q_N", q_n, 1'b1);

    // Store 1 at the rising edge
    rst = 0; rst_n = 1;
    #10 clk = 1; clk_n = 0;
    #10 check("rising edge stores 1", q, 1'b1);

    // Break the data pair while the clock is low
    clk = 0; clk_n = 1;
    #10 d = 0; d_n = 0;
    #10 check("flip-flop holds with a broken D", q, 1'b1);
    check("closed latch holds with a broken D", latched, 1'b1);

    // Clock the broken pair in
    clk = 1; clk_n = 0;
    #10 check("broken D stored as x", q, 1'bx);
    check("open latch with a broken D", latched, 1'bx);

    // Mend the pair and store 0
    d_n = 1;
    #10 clk = 0; clk_n = 1;
    #10 clk = 1; clk_n = 0;
    #10 check("rising edge stores 0", q, 1'b0);

    // Break the clock pair
    clk_n = 1;
    #10 check("flip-flop with a broken clock", q, 1'bx);
    check("latch with a broken clock", latched, 1'bx);

    // Mend it, store 1, break the clear pair, then clear with the clock high
    clk_n = 0; d = 1; d_n = 0;
    #10 clk = 0; clk_n = 1;
    #10 clk = 1; clk_n = 0;
    #10 check("rising edge stores 1 again", q, 1'b1);
    rst = 1;
    #10 check("flip-flop with a broken clear", q, 1'bx);
    rst_n = 0;
    #10 check("clear at once with the clock high", q, 1'b0);

    // Add 1 + 1 + 0, then break A
    check("sum of 1 + 1 + 0", s, 1'b0);
    check("carry of 1 + 1 + 0", co, 1'b1);
    a_n = 1;
    #10 check("sum with a broken A", s, 1'bx);
    check("carry with a broken A", co, 1'bx);
    $finish;
  end
endmodule
