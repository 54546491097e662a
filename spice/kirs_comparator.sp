* KIRS comparator
.subckt kirs_comparator inp inn clk nbias pd comp compb vdd vss vsub

xpreamp inp inn amp_p amp_n nbias pd vdd vss vsub kirs_preamp
xlatch amp_p amp_n clk latch_p latch_n vdd vss vsub kirs_strongarm

* latch outputs to the SR latch, loaded alike
xwire_lp latch_p vss cparasitic c=3f
xwire_ln latch_n vss cparasitic c=3f
xsr latch_n latch_p comp compb vdd vss vsub kirs_srlatch

* outputs
xwire_c comp vss cparasitic c=5f
xwire_cb compb vss cparasitic c=5f

.ends kirs_comparator
