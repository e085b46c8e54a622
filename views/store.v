// store: behavioural model of the Cotile 8T trim store (WORDS x BITS, default 16 x 16).
// Same pins and protocol as the transistor netlist store_<words>x<bits> (supplies left
// out); the schematic benches and tests/cases/store_tb.v run the same patterns.
//   serial loader: on each rising sclk, stage 0 takes sdin and stage b takes stage b-1;
//                  send bit BITS-1 first.  rst_n low clears the loader.  sdout = last stage.
//   write:         while we is high the loader's word is written into word a.
//   read:          pre_n low precharges; with re high the addressed word reaches the sense
//                  inverters (re low: they read 0); the output latches follow while le is
//                  high and hold while le is low.  dout[7:0] drive the oscillator's
//                  code0..code7; dout[15:8] hold ~code by convention (docs/store.md).
//   retention:     the model keeps the array through a retention phase (ret high: array
//                  at the retention supply, periphery off: the loader is cleared and
//                  writes/reads are ignored).
`timescale 1ns/1ps
module store #(parameter WORDS = 16, parameter BITS = 16, parameter ABITS = 4) (
    input  wire             sclk,
    input  wire             sdin,
    output wire             sdout,
    input  wire             rst_n,
    input  wire             we,
    input  wire             re,
    input  wire             pre_n,
    input  wire             le,
    input  wire             ret,
    input  wire [ABITS-1:0] a,
    output reg  [BITS-1:0]  dout
);
    reg [BITS-1:0] mem [0:WORDS-1];
    reg [BITS-1:0] sr;
    wire [BITS-1:0] sense = (re && pre_n && !ret) ? mem[a] : {BITS{1'b0}};

    assign sdout = sr[BITS-1];

    always @(posedge sclk or negedge rst_n or posedge ret)
        if (!rst_n || ret) sr <= {BITS{1'b0}};
        else               sr <= {sr[BITS-2:0], sdin};

    always @(*)
        if (we && !ret) mem[a] = sr;

    always @(*)
        if (le) dout = sense;
endmodule
