* store_lib: characterisation of the store's serial interface for its Liberty view
* ({{ kit.name }}, corner {{ corner }}, {{ temp }} C, {{ vdd }} V).  The periphery of the 16 x 16 store
* (the loader is its 16 dfrbp stages and the sdout buffer, kit cells by reference) with its
* array pins open; every other input held idle (we, re, le, a low; pre_n low).
* Stimulus (stim.sp): sclk period {{ '%g' % (period * 1e9) }} ns, input edges {{ '%g' % (edge * 1e12) }} ps (0-100 %);
* setup cycles: sdin moves to the new value d before the rising sclk edge (d decreasing);
* hold cycles: sdin holds the value to capture and moves away h after the edge (h decreasing);
* sdout loaded with {{ '%g' % (c_load * 1e15) }} fF.  Python reads every stage-0 capture and clock-to-out.
{% for line in models %}{{ line }}
{% endfor %}
.include {{ netlist }}
.include stim.sp
.temp {{ temp }}
Vdd vdd 0 {{ vdd }}
Vp vdd_p 0 {{ vdd }}
Vlo lo 0 0
Xperiph vdd vdd_p 0 sclk sdin rst_n lo lo lo lo {% for k in range(abits) %}lo {% endfor %}
+ {% for r in range(words) %}wwl{{ r }} rwl{{ r }} {% endfor %}
+ {% for b in range(bits) %}wbl{{ b }} wblb{{ b }} rbl{{ b }} {% endfor %}
+ {% for b in range(bits) %}dout{{ b }} {% endfor %}sdout store_periphery_{{ words }}x{{ bits }}
Cload sdout 0 {{ c_load }}
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
{{ options }}
tran {{ '%.6g' % t_step }} {{ '%.12g' % t_stop }} 0 {{ '%.6g' % t_max }}
* input charge of sclk and sdin over one rising edge each (effective pin capacitance = Q / VDD)
meas tran q_sclk integ i(Vsclk) from={{ '%.6g' % t_cap_clk[0] }} to={{ '%.6g' % t_cap_clk[1] }}
meas tran q_sdin integ i(Vsdin) from={{ '%.6g' % t_cap_d[0] }} to={{ '%.6g' % t_cap_d[1] }}
echo RESULT q_sclk $&q_sclk
echo RESULT q_sdin $&q_sdin
wrdata wave.txt v(sclk) v(sdin) v(xperiph.sq0) v(sdout)
.endc
.end
