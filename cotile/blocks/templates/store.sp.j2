* store_{{ words }}x{{ bits }} ({{ kit.name }}): the 8T trim store, {{ words }} words x {{ bits }} bits.
* Pins: vdd (always-on), vdd_p (periphery), vdd_cell (array; drops to the retention supply),
*       vss; serial loader sclk, sdin, sdout, rst_n; we (write), re (read), pre_n (precharge,
*       active low), le (output latch enable); address a0..a{{ abits - 1 }}; dout0..dout{{ bits - 1 }}.
* What the word holds (docs/store.md): bits 0..7 are the ladder code N, wired to the
* oscillator's code0..code7; bits 8..15 hold the complement of the code (~N), so a reader
* checks dout[15:8] == ~dout[7:0] and a word lost in retention (all 0 or all 1) never
* passes as a trim.  Word 0 is the trim in use; the other words keep calibration history.
.subckt store_{{ words }}x{{ bits }} vdd vdd_p vdd_cell vss sclk sdin sdout rst_n we re pre_n le {% for k in range(abits) %}a{{ k }} {% endfor %}
+ {% for b in range(bits) %}dout{{ b }} {% endfor %}
Xarray {% for r in range(words) %}wwl{{ r }} rwl{{ r }} {% endfor %}
+ {% for b in range(bits) %}wbl{{ b }} wblb{{ b }} rbl{{ b }} {% endfor %}vdd_cell vss sram_array_{{ words }}x{{ bits }}
Xperiph vdd vdd_p vss sclk sdin rst_n we re pre_n le {% for k in range(abits) %}a{{ k }} {% endfor %}
+ {% for r in range(words) %}wwl{{ r }} rwl{{ r }} {% endfor %}
+ {% for b in range(bits) %}wbl{{ b }} wblb{{ b }} rbl{{ b }} {% endfor %}
+ {% for b in range(bits) %}dout{{ b }} {% endfor %}sdout store_periphery_{{ words }}x{{ bits }}
.ends store_{{ words }}x{{ bits }}
