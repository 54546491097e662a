* KIRS comparator preamplifier
* Sized by gm/ID as in "Sizing CMOS circuits by means of the gm/ID methodology and a compact model" (P. G. A. Jespers).
.subckt kirs_preamp inp inn outp outn nbias pd vdd vss vsub

* input pair, 20 uA each
xinp outn inp tail vsub sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ 2.5 uA/um, low VGS keeps the tail saturated at slow and hot
xinn outp inn tail vsub sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ 2.5 uA/um, low VGS keeps the tail saturated at slow and hot

* loads
xloadp vdd outp vsub rppd w=0.5u l=42u b=0 $ 22 kohm, gain near 5
xloadn vdd outn vsub rppd w=0.5u l=42u b=0 $ 22 kohm, gain near 5

* power-down switch
xswitch tail pd_b mirror vsub sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ 5 mV drop, short so it leaks little when off

* tail, eight copies of the bias reference
xtail0 mirror nbias vss vsub sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 5 uA, same as the reference
xtail1 mirror nbias vss vsub sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 5 uA, same as the reference
xtail2 mirror nbias vss vsub sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 5 uA, same as the reference
xtail3 mirror nbias vss vsub sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 5 uA, same as the reference
xtail4 mirror nbias vss vsub sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 5 uA, same as the reference
xtail5 mirror nbias vss vsub sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 5 uA, same as the reference
xtail6 mirror nbias vss vsub sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 5 uA, same as the reference
xtail7 mirror nbias vss vsub sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 5 uA, same as the reference

* pd inverter
xpd_p pd_b pd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, static
xpd_n pd_b pd vss vsub sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, static

.ends kirs_preamp
