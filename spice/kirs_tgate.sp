* KIRS sampling switch, bootstrapped CMOS transmission gate

.subckt kirs_tgate a b opposite ctl vdd vss vsub

* control buffer
xmn1 ctl_n ctl vss vsub sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ light load on sample buffer
xmp1 ctl_n ctl vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ light load on sample buffer
xmn2 on ctl_n vss vsub sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ taper x2
xmp2 on ctl_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ taper x2
xmn3 off on vss vsub sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives switch PMOS gate
xmp3 off on vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ drives switch PMOS gate

* Bootstrap release. release rises with off at turn-off, but falls slowly
* at turn-on and holds boot_bot at vss while the gate charges from the
* bootstrap capacitor, because a floating boot_bot is pulled below ground
* there and takes pass_gate with it (1.66 V across xmhold at fast_hot).
xmn4 release on vss vsub sg13_lv_nmos w=0.15u l=0.26u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ slow fall
xmp4 release on vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ fast rise

* switch pair, shared drains on the top plate
xmn b gate a vsub sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u $ 115 ohm at slow_cold
xmp b off a vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ helps above mid-scale

* bootstrap capacitor, charged to vdd while the switch is off
xcb boot_top boot_bot cap_cmim w=14u l=14u $ 300 fF, 8x gate load
xmcharge boot_top gate vdd boot_top sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 175 ns to recharge
xmreset boot_bot release vss vsub sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ holds boot_bot at turn-on

* The PMOS wells on boot_top ride vdd above the input, so their junctions
* never forward-bias while the gate is boosted.

* boost path
xmfollow boot_bot gate a vsub sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ lifts boot_bot to the input
xmboost gate pass_gate boot_top boot_top sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ gate rise under 1 ns
xmstart pass_gate on boot_bot vsub sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ start-up kick
xmtrack pass_gate gate boot_bot vsub sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ keeps boost PMOS at vdd
xmhold pass_gate on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static

* Gate discharge, cascoded against the boosted level. xmcasc is twice as
* wide as xmoff, so casc drops only as far as the discharge current needs
* and no longer reaches vss while the gate is still boosted. At equal
* widths it did, and xmcasc held 1.52 V at fast_hot with a 1.05 V input.
xmcasc gate vdd casc vsub sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ drain strip in the middle
xmoff casc off vss vsub sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ fast turn-off

* Feedthrough cancellation. The switch's interleaved strips couple a to b while it is off, so an input that
* moves during a conversion moves the residue. The other side's input couples to b by the same amount, and a
* differential input then puts no charge on b.
xcross b opposite cap_cmim w=1.27u l=1.27u $ equals the extracted a-to-b coupling

.ends kirs_tgate
