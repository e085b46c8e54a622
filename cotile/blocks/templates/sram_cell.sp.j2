* sram8t: the project's own 8T cell ({{ kit.name }}): a 6T latch written through two
* access nMOS (wwl, wbl/wblb) and a decoupled 2-transistor read port (rwl, rbl).
* The read port's gate sits on q: reading q=1 discharges the precharged rbl, and the
* latch never sees the read bitline (read SNM = hold SNM).
* Sizes (um, W/L) chosen by the sizing sweep (docs/store.md, cotile/analysis/sram.py):
*   pull-up   {{ c.pu_w }}/{{ c.pu_l }}   pull-down {{ c.pd_w }}/{{ c.pd_l }}
*   write access {{ c.pg_w }}/{{ c.pg_l }}   read port {{ c.rd_w }}/{{ c.rd_l }}
* n-well on vdd_cell (the array supply that drops to the retention supply), p-well on vss.
{%- set nl = kit.nfet_thick if c.thick else kit.nfet %}{% set pl = kit.pfet_thick if c.thick else kit.pfet %}
{%- if c.thick %}
* Latch and write access in the kit's thick-oxide devices ({{ kit.thick.nmos }}, {{ kit.thick.pmos }}):
* their off current is what the retention budget allows (docs/store.md); read port thin oxide.
{%- endif %}
.subckt sram8t wwl wbl wblb rwl rbl vdd_cell vss
{{ pl('pu_q', 'q', 'qb', 'vdd_cell', 'vdd_cell', c.pu_w, c.pu_l) }}
{{ nl('pd_q', 'q', 'qb', 'vss', 'vss', c.pd_w, c.pd_l) }}
{{ pl('pu_qb', 'qb', 'q', 'vdd_cell', 'vdd_cell', c.pu_w, c.pu_l) }}
{{ nl('pd_qb', 'qb', 'q', 'vss', 'vss', c.pd_w, c.pd_l) }}
{{ nl('pg_q', 'wbl', 'wwl', 'q', 'vss', c.pg_w, c.pg_l) }}
{{ nl('pg_qb', 'wblb', 'wwl', 'qb', 'vss', c.pg_w, c.pg_l) }}
* read port: rbl - (rwl) - rmid - (q) - vss
{{ kit.nfet('rd_acc', 'rbl', 'rwl', 'rmid', 'vss', c.rd_w, c.rd_l) }}
{{ kit.nfet('rd_drv', 'rmid', 'q', 'vss', 'vss', c.rd_w, c.rd_l) }}
.ends sram8t

* sram8t_half: one half of the latch as the hold-SNM and DRV benches see it: the inverter
* (pull-up, pull-down) with its write access device off (wwl low, write bitline low, as
* the write drivers hold it in standby).  Same devices and sizes as sram8t.
.subckt sram8t_half in out vdd_cell vss
{{ pl('pu', 'out', 'in', 'vdd_cell', 'vdd_cell', c.pu_w, c.pu_l) }}
{{ nl('pd', 'out', 'in', 'vss', 'vss', c.pd_w, c.pd_l) }}
{{ nl('pg', 'vss', 'vss', 'out', 'vss', c.pg_w, c.pg_l) }}
.ends sram8t_half
