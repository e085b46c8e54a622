* sram_array_{{ words }}x{{ bits }}: {{ words }} rows (words) x {{ bits }} columns (bits) of sram8t.
* Row r: write wordline wwl<r>, read wordline rwl<r>.  Column b: write bitlines wbl<b>/wblb<b>,
* read bitline rbl<b>.  Cells on vdd_cell (the array supply), vss.
.subckt sram_array_{{ words }}x{{ bits }} {% for r in range(words) %}wwl{{ r }} rwl{{ r }} {% endfor %}
+ {% for b in range(bits) %}wbl{{ b }} wblb{{ b }} rbl{{ b }} {% endfor %}vdd_cell vss
{% for r in range(words) -%}
{% for b in range(bits) -%}
Xc{{ r }}_{{ b }} wwl{{ r }} wbl{{ b }} wblb{{ b }} rwl{{ r }} rbl{{ b }} vdd_cell vss sram8t
{% endfor -%}
{% endfor -%}
.ends sram_array_{{ words }}x{{ bits }}
