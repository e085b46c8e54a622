* osc_tran: the oscillator in transient.  Kit {{ kit.name }}, corner {{ corner }}, {{ temp }} C,
* VDD {{ vdd }} V, code {{ code }}, {{ 'split supplies' if split else 'one supply' }}.
{% if segments %}* Segments (start, VDD, code): {% for s in segments %}({{ '%.4g' % (s[0] * 1e6) }} us, {{ s[1] }} V, {{ s[2] }}){{ '; ' if not loop.last }}{% endfor %}
{% endif %}
* en rises at {{ t_en * 1e6 }} us (the core starts from its powered-down state); out into 50 fF.
{% for line in models %}{{ line }}
{% endfor %}
.include {{ netlist }}
{% if split %}.include {{ netlist_split }}
{% endif %}{% if noise %}.include {{ netlist_noise }}
* comparator input noise: white, {{ '%.3g' % noise.density }} V/rtHz from the .noise bench (osc_noise),
* rms {{ '%.3g' % noise.rms }} V at a {{ noise.nt }} s step (bandwidth 1/(2 NT)): the waveform of
* trnoise({{ '%.4g' % noise.rms }} {{ noise.nt }} 0 0), one Gaussian sample per step, linear in between, drawn by
* numpy (PCG64) because ngspice seeds trnoise from its process id (cotile/sim/benches.py noise_source)
* noise seed {{ noise_seed }} (spec/conditions.toml [oscillator] noise_seed)
{{ noise_source }}
{% endif %}
.option temp={{ temp }}
* Integration: gear, and a charge tolerance below the default 1e-14 C.  Our nodes hold
* fF x V ~ 1e-15 C, so the default tolerance disables the truncation-error check on them:
* flip-flops then mis-capture (seen on sky130) and the PSP models lose the step (sg13g2).
* trtol={{ trtol }}: half periods scatter +-35 ppm (3) or +-6 ppm (1, 1.5x the CPU time) from cycle to
* cycle; from 5 up (default 7) the toggle flip-flop mis-captured.  1 where the scatter is measured.
.option method=gear chgtol={{ chgtol }} trtol={{ trtol }}
{% if kit.tran_op_options %}* operating point: {{ kit.tran_op_options|join(' ') }} (kit module: a spurious solution of the kit's resistor model)
.option {{ kit.tran_op_options|join(' ') }}
{% endif %}
{% for line in extra_lines %}{{ line }}
{% endfor %}
* ---- supplies (ideal sources belong to the bench)
{% for s in supplies -%}
V{{ s }} {{ s }} 0 {{ vdd_src }}
{% endfor -%}
Vss vss 0 0
* ---- enable and trim word
Ven en 0 {{ en_src }}
{% for b in range(8) -%}
Vcode{{ b }} code{{ b }} 0 {{ code_src[b] }}
{% endfor -%}
Xosc {{ supplies|join(' ') }} vss en {% for b in range(8) %}code{{ b }} {% endfor %}out {% if noise %}vcap vin osc_noise{% else %}{{ 'osc_split' if split else 'osc' }}{% endif %}
Cload out 0 50f
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
tran {{ tstep }} {{ tstop }} 0 {{ tmax }}
wrdata wave.txt {{ 'v(vcap)' if noise else 'v(xosc.vcap)' }} v(xosc.vref) v(xosc.cmp) v(xosc.cross) v(xosc.dis) v(out) v(en){% for s in supplies %} i(V{{ s }}){% endfor %}

.endc
.end
