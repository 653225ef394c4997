* a parameter file without threshold matching constants
.param
+ sw_mm_tox_lv = 1e-3
