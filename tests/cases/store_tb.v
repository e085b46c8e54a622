// store_tb: the schematic pattern test on the behavioural model (same patterns as
// cotile/sim/store_stim.py patterns()): write every word, go through retention, read
// every word back, count bit errors.  Prints "RESULT errors <n>".
`timescale 1ns/1ps
module store_tb;
    localparam WORDS = 16, BITS = 16, ABITS = 4;
    reg sclk = 0, sdin = 0, rst_n = 0, we = 0, re = 0, pre_n = 0, le = 0, ret = 0;
    reg [ABITS-1:0] a = 0;
    wire [BITS-1:0] dout;
    wire sdout;
    integer errors = 0, r, j, b, nwalk;
    reg [BITS-1:0] image [0:WORDS-1];
    reg [BITS-1:0] checker;

    store #(.WORDS(WORDS), .BITS(BITS), .ABITS(ABITS)) dut (
        .sclk(sclk), .sdin(sdin), .sdout(sdout), .rst_n(rst_n), .we(we), .re(re),
        .pre_n(pre_n), .le(le), .ret(ret), .a(a), .dout(dout));

    task shift_word(input [BITS-1:0] v);
        integer k;
        for (k = BITS - 1; k >= 0; k = k - 1) begin
            sdin = v[k]; #5 sclk = 1; #5 sclk = 0;
        end
    endtask

    task write_all;
        integer w;
        for (w = 0; w < WORDS; w = w + 1) begin
            shift_word(image[w]); a = w; #3 we = 1; #10 we = 0; #3;
        end
    endtask

    task retention;
        begin ret = 1; rst_n = 0; #500 ret = 0; #20 rst_n = 1; #10; end
    endtask

    task read_check;
        integer w;
        for (w = 0; w < WORDS; w = w + 1) begin
            a = w; pre_n = 0; #6 pre_n = 1; #1 re = 1; #6 le = 1; #6 le = 0; #1 re = 0; pre_n = 0; #3;
            for (b = 0; b < BITS; b = b + 1)
                if (dout[b] !== image[w][b]) errors = errors + 1;
        end
    endtask

    task round;
        begin write_all; retention; read_check; end
    endtask

    initial begin
        #20 rst_n = 1; #10;
        checker = 0;
        for (b = 0; b < BITS; b = b + 2) checker[b] = 1'b1;            // 0x5555
        for (r = 0; r < WORDS; r = r + 1) image[r] = {BITS{1'b0}};      round;   // all-0
        for (r = 0; r < WORDS; r = r + 1) image[r] = {BITS{1'b1}};      round;   // all-1
        for (r = 0; r < WORDS; r = r + 1) image[r] = (r % 2) ? ~checker : checker; round;
        for (r = 0; r < WORDS; r = r + 1) image[r] = (r % 2) ? checker : ~checker; round;
        nwalk = (BITS + WORDS - 1) / WORDS;                              // walking one
        for (j = 0; j < nwalk; j = j + 1) begin
            for (r = 0; r < WORDS; r = r + 1) image[r] = {{BITS-1{1'b0}}, 1'b1} << ((r + j * WORDS) % BITS);
            round;
        end
        $display("RESULT errors %0d", errors);
        $finish;
    end
endmodule
