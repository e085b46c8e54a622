* store_lib_check_leak: the independent check of views/{{ lib_name }} (cotile/views/liberty_check.py),
* part 1: leakage per rail and the input capacitance of sclk and sdin, on the 16 x 16 store
* ({{ kit.name }}, corner {{ corner }}, {{ temp }} C, {{ vdd }} V).  Its own stimulus and .meas; the
* characteriser (benches/store_lib.cir.j2, store_leak, store_cell) plays no part in it.
* The circuit: the product's 16 x 16 periphery and its 8T cell, the array folded into two cell
* groups of {{ words * bits }} (m = {{ words * bits }}) on column 0: one holding 0 on supply vc0, one holding 1 on vc1,
* each on its own 0 V ammeter to the read bitline, their wordlines on the decoder's row-0
* outputs (low while we and re are low).  Every cell of the store sees the same levels in this
* state (wordlines low, write bitlines low, read bitlines at vdd_p), so one operating point
* gives the whole store's leakage per rail with every cell holding 0 (vc0, and vdd_p less group
* 1's bitline current) and with every cell holding 1 (vc1, vdd_p less group 0's).
*  dc: awake and idle (precharge on, every input low but rst_n), reached by a sweep of rst_n
*      from 0 (the loader held at 0 by its reset; cells and output latches at their nodesets)
*      up to VDD in VDD/20 steps, each point starting from the last: the states are carried to
*      the idle point.  A nodeset on a flip-flop's output does not set its latch (sg13g2 landed
*      its loader at 1), and one step from reset to VDD overshot it (sky130: Q to 1; 0.1 V
*      steps keep it); the deck reports every state it ends in and the check refuses others;
*  tran: from the idle point sdin rises (its charge over {{ '%g' % (win * 1e9) }} ns / VDD: C_sdin), then sclk
*      rises (the same: C_sclk, the 16 loader stages' clock pins, stage 0 capturing the 1).
*      Input edges {{ '%g' % (edge * 1e12) }} ps 0-100 % (the library header's point).
{% for line in models %}{{ line }}
{% endfor %}
.include {{ netlist }}
.temp {{ temp }}
Vdd vdd 0 {{ vdd }}
Vp vdd_p 0 {{ vdd }}
Vc0 vc0 0 {{ vdd }}
Vc1 vc1 0 {{ vdd }}
Vrst rst_n 0 {{ vdd }}
Vlo lo 0 0
Vsclk sclk 0 PWL(0 0 {{ '%.6g' % (t_clk - edge / 2) }} 0 {{ '%.6g' % (t_clk + edge / 2) }} {{ vdd }})
Vsdin sdin 0 PWL(0 0 {{ '%.6g' % (t_d - edge / 2) }} 0 {{ '%.6g' % (t_d + edge / 2) }} {{ vdd }})
Xp vdd vdd_p 0 sclk sdin rst_n lo lo lo lo {% for k in range(abits) %}lo {% endfor %}
+ {% for r in range(words) %}wwl{{ r }} rwl{{ r }} {% endfor %}
+ {% for b in range(bits) %}wbl{{ b }} wblb{{ b }} rbl{{ b }} {% endfor %}
+ {% for b in range(bits) %}dout{{ b }} {% endfor %}sdout store_periphery_{{ words }}x{{ bits }}
{% for s in (0, 1) %}Vr{{ s }} rbl0 r{{ s }} 0
Xa{{ s }} wwl0 wbl0 wblb0 rwl0 r{{ s }} vc{{ s }} 0 sram8t m={{ words * bits }}
{% endfor %}.nodeset v(xa0.q)=0 v(xa0.qb)={{ vdd }} v(xa1.q)={{ vdd }} v(xa1.qb)=0
.nodeset {% for b in range(bits) %}v(xp.sq{{ b }})=0 v(dout{{ b }})=0 {% endfor %}
Cload sdout 0 {{ c_load }}
.control
option numdgt=12
* direct Newton from the nodesets (gmin stepping loses them: on sg13g2 it landed the cells of
* both groups in one state)
option itl1=1000
dc Vrst 0 {{ vdd }} {{ '%.6g' % (vdd / 20) }}
* the last point of the sweep (rst_n at VDD; the deck reports where it ended)
let n_last = length(v(rst_n)) - 1
let x = v(rst_n)
let rst_end = x[n_last]
echo RESULT rst_end $&rst_end
* currents as ngspice signs them (into the + node of each source): delivered current is negative
{% for name, expr in (("src_vdd", "i(Vdd)"), ("src_p", "i(Vp)"), ("src_c0", "i(Vc0)"), ("src_c1", "i(Vc1)"), ("i_r0", "i(Vr0)"), ("i_r1", "i(Vr1)"), ("q0", "v(xa0.q)"), ("q1", "v(xa1.q)")) %}let x = {{ expr }}
let {{ name }} = x[n_last]
echo RESULT {{ name }} $&{{ name }}
{% endfor %}* the states held at the idle point: the loader stages and the output latches
{% for b in range(bits) %}{% for name, node in (("sq", "xp.sq%d" % b), ("dout", "dout%d" % b)) %}let x = v({{ node }})
let {{ name }}_{{ b }} = x[n_last]
echo RESULT {{ name }}_{{ b }} $&{{ name }}_{{ b }}
{% endfor %}{% endfor %}destroy all
{{ options }}
save vsclk#branch vsdin#branch
tran {{ '%.4g' % t_step }} {{ '%.6g' % t_stop }} 0 {{ '%.4g' % t_max }}
let q_sdin = 0
let q_sclk = 0
meas tran q_sdin integ vsdin#branch from={{ '%.6g' % (t_d - edge) }} to={{ '%.6g' % (t_d - edge + win) }}
meas tran q_sclk integ vsclk#branch from={{ '%.6g' % (t_clk - edge) }} to={{ '%.6g' % (t_clk - edge + win) }}
echo RESULT q_sdin $&q_sdin
echo RESULT q_sclk $&q_sclk
.endc
.end
