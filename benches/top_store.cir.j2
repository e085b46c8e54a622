* top_store: the subsystem `top` (store + oscillator connected), phase 1 of the top-level bench.
* Kit {{ kit.name }}, corner {{ corner }}, {{ temp }} C, VDD {{ vdd }} V; views: store {{ store_view }},
* oscillator {{ osc_view }}.
* The stimulus (stim.sp; its header lists the schedule) powers the array up, shifts the word
* 0x{{ '%04x' % word }} (code {{ code }} in bits 0..7, ~code in bits 8..15) into the serial loader, writes it
* to word 0 and reads it back into the output latches, whose low byte is the oscillator's trim
{%- if planted %}
* bus; the latches then hold the word for {{ '%.3g' % (t_hold * 1e9) }} ns with the periphery on, and the run
* ends (the planted fault's run: its checks read the bits and phase 2 the levels; the fault-free
* run at this point carries the periphery-off hold).
{%- else %}
* bus; then the periphery goes off (vdd_p -> 0) and the array to its retention supply
* {{ v_ret }} V, as in use, and the latches hold the word for {{ '%.3g' % (t_hold * 1e6) }} us.
{%- endif %}
* The oscillator is connected (its ladder's code inverters and switch gates load the trim bus)
* and stays disabled: phase 2 (osc_tran, cotile/top.py) runs it on the levels held here.
* Python checks the loader stages, dout and the ladder's switch gates (code<b>_n inside the
* oscillator) after the read and at the end.
{%- if planted %}
* DELIBERATE TEST BUG: `top` here is a copy patched with the planted fault {{ planted }} (cotile/fault_patches.py)
{%- endif %}
{% for line in models %}{{ line }}
{% endfor %}
.include {{ osc_netlist }}
.include {{ store_netlist }}
.include {{ top_netlist }}
.include stim.sp
.option temp={{ temp }}
* ---- supplies and enable (ideal sources belong to the bench); vdd_p, vdd_cell in stim.sp
Vvdd vdd 0 {{ vdd }}
Vss vss 0 0
Ven en 0 0
Xtop vdd vdd_p vdd_cell vss sclk sdin sdout rst_n we re pre_n le {% for k in range(abits) %}a{{ k }} {% endfor %}en out
+ {% for b in range(8) %}code{{ b }} {% endfor %}{% for b in range(8) %}chk{{ b }} {% endfor %}top
Cload out 0 50f
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
* the store decks' settings (cotile/store.py): trtol=1 (the loader mis-captured at 7), the step
* guide of stim.sp holding the step at 1 ns while the loader, the write and the read run
{{ options }}
* the KLU sparse solver (the linear solve only, no tolerance or integration setting): measured on
* the CI form (4 x 16, tt) against ngspice's default Sparse 1.3, the same bits and the same
* levels to 1 uV, time points within 1 %, 0.71x (sky130) and 0.76x (sg13g2) the analysis CPU
* (docs/top.md, Cost)
option klu
tran 0.2n {{ '%.12g' % t_stop }} 0 {{ t_max }}
wrdata wave.txt {% for b in range(8) %}v(code{{ b }}) {% endfor %}{% for b in range(8) %}v(chk{{ b }}) {% endfor %}{% for b in range(8) %}v({{ ladder_gate_n.format(b) }}) {% endfor %}{% for b in range(16) %}v({{ loader_stage.format(b) }}) {% endfor %}v(vdd_p) v(vdd_cell) i(Vvdd) i(Vvdd_cell) i(Vvdd_p)
.endc
.end
