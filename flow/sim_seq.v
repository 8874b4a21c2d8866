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
// Ports and names are the kit's (asap7sc7p5t SEQ, RVT): Q is the stored bit, QN its inverse;
// RESETN low stores 0 (QN high) and SETN low stores 1 (QN low), both asynchronous.
`timescale 1ps / 1ps

module DFFHQNx1_ASAP7_75t_R (QN, D, CLK);
    output reg QN;
    input D, CLK;
    always @(posedge CLK) QN <= ~D;
endmodule

module DFFHQNx2_ASAP7_75t_R (QN, D, CLK);
    output reg QN;
    input D, CLK;
    always @(posedge CLK) QN <= ~D;
endmodule

module DFFHQNx3_ASAP7_75t_R (QN, D, CLK);
    output reg QN;
    input D, CLK;
    always @(posedge CLK) QN <= ~D;
endmodule

module DFFHQx4_ASAP7_75t_R (Q, D, CLK);
    output reg Q;
    input D, CLK;
    always @(posedge CLK) Q <= D;
endmodule

module DFFASRHQNx1_ASAP7_75t_R (QN, D, RESETN, SETN, CLK);
    output reg QN;
    input D, RESETN, SETN, CLK;
    always @(posedge CLK or negedge RESETN or negedge SETN)
        if (!RESETN)    QN <= 1'b1;
        else if (!SETN) QN <= 1'b0;
        else            QN <= ~D;
endmodule
