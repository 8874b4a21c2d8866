// sim_seq.v: zero-delay models of the kit's flip-flops that the routed rx_logic uses, for the
// flow's gate-level replay (flow/activity.py); not synthesised.
//
// Why not the kit's own models: they build each flip-flop from a table primitive whose output
// changes as an active event, so a flip-flop at the end of a deeper clock-tree branch can see a
// neighbour's new output within the same clock edge when every gate has zero delay. Here each
// flip-flop samples on its clock edge and updates through a non-blocking assignment: the whole
// clock tree (buffers and inverters, all zero delay) settles before any flip-flop output moves,
// so every register takes the value its D held before the edge, as the routed layout does when
// its hold checks are met. The combinational cells come from the kit's models unchanged.
// Power-up: every flip-flop starts holding POWERUP (0 or 1, set with -DPOWERUP=...), not x. The
// synthesis tool may fold a synchronous reset into gates that also read the register's own
// output; with that output x the zero-delay models cannot see that the reset decides the next
// value whichever the stored bit is, and the x would stay. A real flip-flop powers up at 0 or 1:
// flow/activity.py replays once from each, and each must reach the RTL's outputs after reset.
`ifndef POWERUP
`define POWERUP 1'b0
`endif
// Ports and names are the kit's (asap7sc7p5t SEQ, RVT): Q is the stored bit, QN its inverse;
// RESETN low stores 0 (QN high) and SETN low stores 1 (QN low), both asynchronous.
`timescale 1ps / 1ps

module DFFHQNx1_ASAP7_75t_R (QN, D, CLK);
    output reg QN;
    input D, CLK;
    initial QN = ~`POWERUP;
    always @(posedge CLK) QN <= ~D;
endmodule

module DFFHQNx2_ASAP7_75t_R (QN, D, CLK);
    output reg QN;
    input D, CLK;
    initial QN = ~`POWERUP;
    always @(posedge CLK) QN <= ~D;
endmodule

module DFFHQNx3_ASAP7_75t_R (QN, D, CLK);
    output reg QN;
    input D, CLK;
    initial QN = ~`POWERUP;
    always @(posedge CLK) QN <= ~D;
endmodule

module DFFHQx4_ASAP7_75t_R (Q, D, CLK);
    output reg Q;
    input D, CLK;
    initial Q = `POWERUP;
    always @(posedge CLK) Q <= D;
endmodule

module DFFASRHQNx1_ASAP7_75t_R (QN, D, RESETN, SETN, CLK);
    output reg QN;
    input D, RESETN, SETN, CLK;
    initial QN = ~`POWERUP;
    always @(posedge CLK or negedge RESETN or negedge SETN)
        if (!RESETN)    QN <= 1'b1;
        else if (!SETN) QN <= 1'b0;
        else            QN <= ~D;
endmodule
