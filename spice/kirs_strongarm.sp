* KIRS StrongARM latch
.subckt kirs_strongarm inp inn clk outp outn vdd vss vsub

* clocked tail
xtail common clk vss vsub sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ fast turn-on, low drop

* input pair
xinp inner_n inp common vsub sg13_lv_nmos w=3u l=0.2u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u $ gm/ID 8 mid-integration, 0.6 um2 for offset
xinn inner_p inn common vsub sg13_lv_nmos w=3u l=0.2u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u $ gm/ID 8 mid-integration, 0.6 um2 for offset

* cross-coupled inverters
xlatch_nn outn outp inner_n vsub sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ regeneration gm
xlatch_np outp outn inner_p vsub sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ regeneration gm
xlatch_pn outn outp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ regeneration gm
xlatch_pp outp outn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ regeneration gm

* precharge while clk is low
xreset_on outn clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ resets in a half cycle
xreset_op outp clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ resets in a half cycle
xreset_in inner_n clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ clears memory of the last decision
xreset_ip inner_p clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ clears memory of the last decision

.ends kirs_strongarm
