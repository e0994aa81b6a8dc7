* Switch and enable levels of the core from the logic side

.subckt core_inputs vdda vddd vss trim5 trim4 trim3 trim2 trim1 trim0 half_step pad_en cmp_en
+ short5 short4 short3 short2 short1 short0 short_half
+ keep5 keep4 keep3 keep2 keep1 keep0 keep_half pad_on pad_on_n cmp_on cmp_on_n

* the same shifters as in the analog top
xup5 vdda vddd vss trim5 keep5 short5 level_up
xup4 vdda vddd vss trim4 keep4 short4 level_up
xup3 vdda vddd vss trim3 keep3 short3 level_up
xup2 vdda vddd vss trim2 keep2 short2 level_up
xup1 vdda vddd vss trim1 keep1 short1 level_up
xup0 vdda vddd vss trim0 keep0 short0 level_up
xuph vdda vddd vss half_step keep_half short_half level_up
xupp vdda vddd vss pad_en pad_on pad_on_n level_up
xupc vdda vddd vss cmp_en cmp_on cmp_on_n level_up

.ends core_inputs
