* top: the Cotile wake-up clock subsystem ({{ kit.name }}): the 8T trim store and the oscillator.
* The store's output latches (always-on supply vdd) hold the word read from the array; its
* low byte dout[7:0] is the ladder code N and drives the oscillator's code0..code7 directly
* (no buffer, no level shifter: both blocks sit on vdd).  The high byte dout[15:8] holds ~N
* (docs/store.md) and leaves on pins chk0..chk7, so the system can tell a lost trim from a
* real one.  No source and no ideal element here: supplies and stimulus belong to the bench.
* Pins: vdd (always-on: oscillator and output latches), vdd_p (store periphery, switched),
*       vdd_cell (array, drops to the retention supply), vss; store interface sclk sdin sdout
*       rst_n we re pre_n le a0..a{{ abits - 1 }}; oscillator en, out (into 50 fF);
*       trim bus code0..code7 (= dout[7:0]) and its complement chk0..chk7 (= dout[15:8]).
.subckt top vdd vdd_p vdd_cell vss sclk sdin sdout rst_n we re pre_n le {% for k in range(abits) %}a{{ k }} {% endfor %}en out
+ {% for b in range(8) %}code{{ b }} {% endfor %}{% for b in range(8) %}chk{{ b }} {% endfor %}
* ---- the trim store: dout0..7 onto the trim bus, dout8..15 onto the complement pins
Xstore vdd vdd_p vdd_cell vss sclk sdin sdout rst_n we re pre_n le {% for k in range(abits) %}a{{ k }} {% endfor %}
+ {% for b in range(8) %}code{{ b }} {% endfor %}{% for b in range(8) %}chk{{ b }} {% endfor %}{{ store }}
* ---- the oscillator: its ladder code pins on the trim bus, bit b on code b
Xosc vdd vss en {% for b in range(8) %}code{{ b }} {% endfor %}out osc
.ends top
