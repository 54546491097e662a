* KIRS comparator
.subckt kirs_comparator inp inn clk nbias pd comp compb vdd vss vsub

xpreamp inp inn amp_p amp_n nbias pd vdd vss vsub kirs_preamp
xlatch amp_p amp_n clk latch_p latch_n vdd vss vsub kirs_strongarm
xsr latch_n latch_p comp compb vdd vss vsub kirs_srlatch

.ends kirs_comparator
