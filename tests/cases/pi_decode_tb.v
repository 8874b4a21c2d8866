`timescale 1ps / 1ps
// Bench of rtl/pi_decode.sv for tests/test_pi_decode.py (Icarus, plain Verilog). Reset is
// asserted at 100 ps (rst_n falls; the clock held low, code_next at 37, not the reset code), the
// word is read in reset at 300 ps, and reset is released at 400 ps. Then code_next takes the 64 codes in the order of the
// hex file +order (one code a line), each 500 ps before a rising edge of the clock (the edges at
// 1000 + 2000 k ps, k = 0 .. 63, the clock high for 1000 ps), and the word is read 10 ps before
// and 10 ps after that edge. Every change of the word after reset is printed with its time.
//   R <word>                       the word in reset
//   C <code> <before> <after>      a code, the word before and after its edge
//   E <time> <word>                a change of the word (ps)
module pi_decode_tb;
    reg clk = 1'b0, rst_n = 1'b1;
    reg [5:0] code_next = 6'd37;
    wire [19:0] en;
    reg [5:0] order [0:63];
    reg [19:0] w_before;
    reg [1023:0] order_file;
    reg watching = 1'b0;
    integer k;

    pi_decode dut (.clk(clk), .rst_n(rst_n), .code_next(code_next), .en(en));

    always @(en) if (watching) $display("E %0d %05h", $time, en);

    initial begin
        if (!$value$plusargs("order=%s", order_file)) begin
            $display("pi_decode_tb: +order is needed");
            $finish;
        end
        $readmemh(order_file, order);
        #100 rst_n = 1'b0;
        #200 $display("R %05h", en);
        #100 rst_n = 1'b1;
        #50  watching = 1'b1;
        #50;                                   // 500 ps: 500 ps before the first edge
        for (k = 0; k < 64; k = k + 1) begin
            code_next = order[k];
            #490 w_before = en;
            #10  clk = 1'b1;
            #10  $display("C %0d %05h %05h", order[k], w_before, en);
            #990 clk = 1'b0;
            #500;
        end
        $display("DONE");
        $finish;
    end
endmodule
