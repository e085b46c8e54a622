* store_lib_check_timing: the independent check of views/{{ lib_name }} (cotile/views/liberty_check.py),
* part 2: clock to sdout, its transitions, and the four setup/hold constraints, in one transient
* ({{ kit.name }}, corner {{ corner }}, {{ temp }} C, {{ vdd }} V).  Its own stimulus and .meas; the
* characteriser (benches/store_lib.cir.j2) plays no part in it.
* The circuit: the periphery of the product's smallest store ({{ words }} x {{ bits }}: the same loader stage,
* sdout buffer and write-driver loads as 16 x 16, a {{ bits }}-stage loader, so a bit reaches sdout
* after {{ bits }} edges instead of 16).  sdout loaded with {{ '%g' % (c_load * 1e15) }} fF, input edges {{ '%g' % (edge * 1e12) }} ps 0-100 %,
* sclk period {{ '%g' % (period * 1e9) }} ns (the library header's table point).
* Edges (sdin moves half a period before an edge unless a test moves it):
{% for line in plan %}*   {{ line }}
{% endfor %}{% for line in models %}{{ line }}
{% endfor %}
.include {{ netlist }}
.temp {{ temp }}
Vdd vdd 0 {{ vdd }}
Vp vdd_p 0 {{ vdd }}
Vlo lo 0 0
Vhi hi 0 {{ vdd }}
Vrst rst_n 0 PWL({{ rst }})
Vsclk sclk 0 PWL({{ sclk }})
Vsdin sdin 0 PWL({{ sdin }})
* idle: we, re, le, a low; pre_n low (precharge on)
Xp vdd vdd_p 0 sclk sdin rst_n lo lo lo lo {% for k in range(abits) %}lo {% endfor %}
+ {% for r in range(words) %}wwl{{ r }} rwl{{ r }} {% endfor %}
+ {% for b in range(bits) %}wbl{{ b }} wblb{{ b }} rbl{{ b }} {% endfor %}
+ {% for b in range(bits) %}dout{{ b }} {% endfor %}sdout store_periphery_{{ words }}x{{ bits }}
Cload sdout 0 {{ c_load }}
* simulator points forced every {{ '%g' % (arc_step * 1e12) }} ps after every edge read (the references, the tests, the two
* sdout edges; 1 uV steps into 1 kOhm: no circuit effect), so what is read there has converged
Vfine fine 0 PWL({{ fine }})
Rfine fine 0 1k
.control
option numdgt=12
{{ options }}
save v(sclk) v(sdout) v(xp.sq0)
tran {{ '%.4g' % t_step }} {{ '%.6g' % t_stop }} 0 {{ '%.4g' % t_max }}
{% for m in meas %}let {{ m.name }} = -999
meas tran {{ m.name }} {{ m.text }}
echo RESULT {{ m.name }} $&{{ m.name }}
{% endfor %}.endc
.end
