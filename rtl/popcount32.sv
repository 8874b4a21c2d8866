`timescale 1ns / 1ps
// popcount32: the ones in a 32-bit vector, 0..32, as a balanced tree of adders (five adder
// levels: 16 two-bit sums, 8 of three bits, 4 of four, 2 of five, one of six). Combinational.
// The one popcount of the logic: cdr_bbpd's votes, skew_cal's votes, fe_cal's idle counts,
// prbs7_chk's wrong bits, cal_reader's majority and dfe_lms's error votes each instantiate it.
// Why a tree: a loop that adds one bit at a time synthesises as 32 adders in series
// (docs/notes/logic-adder-depth.md).
module popcount32 (
    input  logic [31:0] x,
    output logic [5:0]  n
);
    logic [15:0][1:0] s1;
    logic [7:0][2:0]  s2;
    logic [3:0][3:0]  s3;
    logic [1:0][4:0]  s4;
    always_comb begin
        for (int j = 0; j < 16; j++) s1[j] = {1'b0, x[2*j]} + {1'b0, x[2*j+1]};
        for (int j = 0; j < 8; j++)  s2[j] = {1'b0, s1[2*j]} + {1'b0, s1[2*j+1]};
        for (int j = 0; j < 4; j++)  s3[j] = {1'b0, s2[2*j]} + {1'b0, s2[2*j+1]};
        for (int j = 0; j < 2; j++)  s4[j] = {1'b0, s3[2*j]} + {1'b0, s3[2*j+1]};
        n = {1'b0, s4[0]} + {1'b0, s4[1]};
    end
endmodule
