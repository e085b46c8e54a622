// Testbench of the behavioural oscillator model (cotile/blocks/osc_views.py): frequency at a
// code, and the glitch-free enable (out starts and stops low, no pulse shorter than half a period).
`timescale 1ns/1ps
module tb;
    reg en = 1'b0;
    reg [7:0] code = `CODE;
    wire out;
    osc dut (.en(en), .code(code), .out(out));
    real t_first, t_last, t_edge, shortest;
    integer rises = 0;
    initial begin
        shortest = 1e30;
        t_edge = 0.0;
        #1000 en = 1'b1;
    end
    always @(out) begin
        if (t_edge > 0.0 && $realtime - t_edge < shortest) shortest = $realtime - t_edge;
        t_edge = $realtime;
    end
    always @(posedge out) begin
        rises = rises + 1;
        if (rises == 2) t_first = $realtime;
        if (rises == 12) begin
            t_last = $realtime;
            $display("RESULT f_hz %f", 10.0 / ((t_last - t_first) * 1e-9));
            // drop enable a quarter period after a rising edge: out must finish its high half
            #((t_last - t_first) / 40.0) en = 1'b0;
            #((t_last - t_first) / 2.0);
            $display("RESULT out_after_disable %0d", out);
            $display("RESULT shortest_half_ns %f", shortest);
            $finish;
        end
    end
endmodule
