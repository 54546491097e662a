* KIRS constant-gm bias
.subckt kirs_bias pd nbias vdd vss vsub

* PMOS mirror, drawn A B B A in one row, so each device is two fingers with shared sources inside
xmirror_ref nbias pgate vdd vdd sg13_lv_pmos w=4u l=2u ng=2 as=0.76p ad=1.36p ps=4.76u pd=9.36u $ long, low VDS error
xmirror_diode pgate pgate vdd vdd sg13_lv_pmos w=4u l=2u ng=2 as=0.76p ad=0.76p ps=4.76u pd=4.76u $ matches xmirror_ref

* reference diode, the preamplifier tail copies it
xref nbias nbias vss vsub sg13_lv_nmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ 5 uA, tail unit

* four copies of the reference over the resistor
xwide0 pgate nbias source vsub sg13_lv_nmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ K = 4, gm(xref) = 1/R
xwide1 pgate nbias source vsub sg13_lv_nmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ K = 4
xwide2 pgate nbias source vsub sg13_lv_nmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ K = 4
xwide3 pgate nbias source vsub sg13_lv_nmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ K = 4
xres source vss vsub rppd w=1u l=62u b=0 $ 16 kohm, 5 uA at typical

* decoupling
xdec_n nbias vss cap_cmim w=8u l=8u $ holds the tail VGS against bounce
xdec_p pgate vdd cap_cmim w=8u l=8u $ holds the mirror VSG

* pd inverter
xinv_p pd_b pd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ minimum, static
xinv_n pd_b pd vss vsub sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ minimum, static

* power-down clamps
xoff_n nbias pd vss vsub sg13_lv_nmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ low leakage into nbias
xoff_p pgate pd_b vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ low leakage from pgate

* Start-up leg. The kick node is charged to vdd in power-down, pulls pgate down once pd falls, and is
* discharged by xsense as soon as nbias rises. Nothing pulls kick up afterwards, so the leg carries no
* current while the core runs. On a fast supply ramp xkick couples kick up instead, and on a slow one
* the core starts by itself because leakage holds pgate low while vdd rises.
xstart pgate kick arm vsub sg13_lv_nmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ strong kick
xarm arm pd_b vss vsub sg13_lv_nmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ opens the leg in power-down
xsense kick nbias vss vsub sg13_lv_nmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ on above VTN
xcharge kick pd_b vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ re-arms in power-down
xkick kick vdd cap_cmim w=4u l=4u $ 25 fF, about as much as the kick node's drawn wiring

.ends kirs_bias
