* ladder_unit: one 80 kOhm unit of the reference resistor
* {{ kit.res_neg.device }} (negative TC) in series with {{ kit.res_pos.device }} (positive TC);
* neg-TC share {{ '%.3f' % d.unit_neg_fraction }} of the unit, chosen by the TC sweep (datasheet).
.subckt ladder_unit a b sub
{{ kit.resistor('neg', 'neg', 'a', 'mid', 'sub', d.unit_neg_l) }}
{{ kit.resistor('pos', 'pos', 'mid', 'b', 'sub', d.unit_pos_l) }}
.ends ladder_unit
