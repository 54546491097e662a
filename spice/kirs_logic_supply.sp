* KIRS logic supply switch, delayed release and output clamps
.subckt kirs_logic_supply pd pd_logic vddd vddl vss vsub
+ raw_data9 raw_data8 raw_data7 raw_data6 raw_data5 raw_data4 raw_data3 raw_data2 raw_data1 raw_data0
+ raw_valid raw_ready data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid ready

* Thick-oxide header, off while pd is high. It leaks about 0.01 nA/um at fast_hot, against 3 nA/um for a
* minimum-length sg13_lv_pmos, and gives about 32 ohm at slow_cold. With a quarter of this width and 4 pF
* the logic's charge at each falling edge drooped vddl by 67 mV at slow_cold, about 15 % on the DAC lines.
xheader0 vddl header_gate vddd vddd sg13_hv_pmos w=20u l=0.45u ng=2 as=3.4p ad=3.4p ps=22.7u pd=22.7u $ 800 um in all
xheader1 vddl header_gate vddd vddd sg13_hv_pmos w=20u l=0.45u ng=2 as=3.4p ad=3.4p ps=22.7u pd=22.7u $ repeated, no m
xheader2 vddl header_gate vddd vddd sg13_hv_pmos w=20u l=0.45u ng=2 as=3.4p ad=3.4p ps=22.7u pd=22.7u
xheader3 vddl header_gate vddd vddd sg13_hv_pmos w=20u l=0.45u ng=2 as=3.4p ad=3.4p ps=22.7u pd=22.7u
xheader4 vddl header_gate vddd vddd sg13_hv_pmos w=20u l=0.45u ng=2 as=3.4p ad=3.4p ps=22.7u pd=22.7u
xheader5 vddl header_gate vddd vddd sg13_hv_pmos w=20u l=0.45u ng=2 as=3.4p ad=3.4p ps=22.7u pd=22.7u
xheader6 vddl header_gate vddd vddd sg13_hv_pmos w=20u l=0.45u ng=2 as=3.4p ad=3.4p ps=22.7u pd=22.7u
xheader7 vddl header_gate vddd vddd sg13_hv_pmos w=20u l=0.45u ng=2 as=3.4p ad=3.4p ps=22.7u pd=22.7u
xheader8 vddl header_gate vddd vddd sg13_hv_pmos w=20u l=0.45u ng=2 as=3.4p ad=3.4p ps=22.7u pd=22.7u
xheader9 vddl header_gate vddd vddd sg13_hv_pmos w=20u l=0.45u ng=2 as=3.4p ad=3.4p ps=22.7u pd=22.7u
xheader10 vddl header_gate vddd vddd sg13_hv_pmos w=20u l=0.45u ng=2 as=3.4p ad=3.4p ps=22.7u pd=22.7u
xheader11 vddl header_gate vddd vddd sg13_hv_pmos w=20u l=0.45u ng=2 as=3.4p ad=3.4p ps=22.7u pd=22.7u
xheader12 vddl header_gate vddd vddd sg13_hv_pmos w=20u l=0.45u ng=2 as=3.4p ad=3.4p ps=22.7u pd=22.7u
xheader13 vddl header_gate vddd vddd sg13_hv_pmos w=20u l=0.45u ng=2 as=3.4p ad=3.4p ps=22.7u pd=22.7u
xheader14 vddl header_gate vddd vddd sg13_hv_pmos w=20u l=0.45u ng=2 as=3.4p ad=3.4p ps=22.7u pd=22.7u
xheader15 vddl header_gate vddd vddd sg13_hv_pmos w=20u l=0.45u ng=2 as=3.4p ad=3.4p ps=22.7u pd=22.7u
xheader16 vddl header_gate vddd vddd sg13_hv_pmos w=20u l=0.45u ng=2 as=3.4p ad=3.4p ps=22.7u pd=22.7u
xheader17 vddl header_gate vddd vddd sg13_hv_pmos w=20u l=0.45u ng=2 as=3.4p ad=3.4p ps=22.7u pd=22.7u
xheader18 vddl header_gate vddd vddd sg13_hv_pmos w=20u l=0.45u ng=2 as=3.4p ad=3.4p ps=22.7u pd=22.7u
xheader19 vddl header_gate vddd vddd sg13_hv_pmos w=20u l=0.45u ng=2 as=3.4p ad=3.4p ps=22.7u pd=22.7u
xheader20 vddl header_gate vddd vddd sg13_hv_pmos w=20u l=0.45u ng=2 as=3.4p ad=3.4p ps=22.7u pd=22.7u
xheader21 vddl header_gate vddd vddd sg13_hv_pmos w=20u l=0.45u ng=2 as=3.4p ad=3.4p ps=22.7u pd=22.7u
xheader22 vddl header_gate vddd vddd sg13_hv_pmos w=20u l=0.45u ng=2 as=3.4p ad=3.4p ps=22.7u pd=22.7u
xheader23 vddl header_gate vddd vddd sg13_hv_pmos w=20u l=0.45u ng=2 as=3.4p ad=3.4p ps=22.7u pd=22.7u
xheader24 vddl header_gate vddd vddd sg13_hv_pmos w=20u l=0.45u ng=2 as=3.4p ad=3.4p ps=22.7u pd=22.7u
xheader25 vddl header_gate vddd vddd sg13_hv_pmos w=20u l=0.45u ng=2 as=3.4p ad=3.4p ps=22.7u pd=22.7u
xheader26 vddl header_gate vddd vddd sg13_hv_pmos w=20u l=0.45u ng=2 as=3.4p ad=3.4p ps=22.7u pd=22.7u
xheader27 vddl header_gate vddd vddd sg13_hv_pmos w=20u l=0.45u ng=2 as=3.4p ad=3.4p ps=22.7u pd=22.7u
xheader28 vddl header_gate vddd vddd sg13_hv_pmos w=20u l=0.45u ng=2 as=3.4p ad=3.4p ps=22.7u pd=22.7u
xheader29 vddl header_gate vddd vddd sg13_hv_pmos w=20u l=0.45u ng=2 as=3.4p ad=3.4p ps=22.7u pd=22.7u
xheader30 vddl header_gate vddd vddd sg13_hv_pmos w=20u l=0.45u ng=2 as=3.4p ad=3.4p ps=22.7u pd=22.7u
xheader31 vddl header_gate vddd vddd sg13_hv_pmos w=20u l=0.45u ng=2 as=3.4p ad=3.4p ps=22.7u pd=22.7u
xheader32 vddl header_gate vddd vddd sg13_hv_pmos w=20u l=0.45u ng=2 as=3.4p ad=3.4p ps=22.7u pd=22.7u
xheader33 vddl header_gate vddd vddd sg13_hv_pmos w=20u l=0.45u ng=2 as=3.4p ad=3.4p ps=22.7u pd=22.7u
xheader34 vddl header_gate vddd vddd sg13_hv_pmos w=20u l=0.45u ng=2 as=3.4p ad=3.4p ps=22.7u pd=22.7u
xheader35 vddl header_gate vddd vddd sg13_hv_pmos w=20u l=0.45u ng=2 as=3.4p ad=3.4p ps=22.7u pd=22.7u
xheader36 vddl header_gate vddd vddd sg13_hv_pmos w=20u l=0.45u ng=2 as=3.4p ad=3.4p ps=22.7u pd=22.7u
xheader37 vddl header_gate vddd vddd sg13_hv_pmos w=20u l=0.45u ng=2 as=3.4p ad=3.4p ps=22.7u pd=22.7u
xheader38 vddl header_gate vddd vddd sg13_hv_pmos w=20u l=0.45u ng=2 as=3.4p ad=3.4p ps=22.7u pd=22.7u
xheader39 vddl header_gate vddd vddd sg13_hv_pmos w=20u l=0.45u ng=2 as=3.4p ad=3.4p ps=22.7u pd=22.7u
xdrive header_gate pd vddd vss sg13g2_buf_2

* switched rail decoupling, about 12 pF, which serves the clock edges behind the header's resistance
xdecouple0 vddl vss cap_cmim w=36u l=36u
xdecouple1 vddl vss cap_cmim w=36u l=36u
xdecouple2 vddl vss cap_cmim w=36u l=36u
xdecouple3 vddl vss cap_cmim w=36u l=36u
xdecouple4 vddl vss cap_cmim w=36u l=36u
xdecouple5 vddl vss cap_cmim w=36u l=36u

* Release detector. The inverter is skewed so that up_b falls only once vddl is within about one PMOS
* threshold of vddd, and its footer is open while pd is high, because vddl then sits at some middle level.
xsense_p up_b vddl vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ strong pull-up
xsense_n up_b vddl foot vsub sg13_lv_nmos w=0.3u l=2u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u $ weak, sets the high trip point
xfoot foot pd_b vss vsub sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u $ no current in power-down
xpd_inv pd_b pd vddd vss sg13g2_inv_1
xrelease pd_logic pd up_b vddd vss sg13g2_or2_1

* The weak NMOS discharges about 37 fF on up_b, which holds the logic's pd 1.4 to 2.7 ns past the trip. At
* slow_cold the logic's cells are still at mid-levels when vddl passes the trip point, and without the
* delay its DAC lines reached the arrays' drivers before its clear had settled.
xhold up_b vss cap_cmim w=5u l=5u

* Output clamps. The logic's outputs float while its supply is off, so the system sees 0 until the logic
* is back and cleared.
xrun_inv run pd_logic vddd vss sg13g2_inv_1
xclamp_d9 data9 raw_data9 run vddd vss sg13g2_and2_1
xclamp_d8 data8 raw_data8 run vddd vss sg13g2_and2_1
xclamp_d7 data7 raw_data7 run vddd vss sg13g2_and2_1
xclamp_d6 data6 raw_data6 run vddd vss sg13g2_and2_1
xclamp_d5 data5 raw_data5 run vddd vss sg13g2_and2_1
xclamp_d4 data4 raw_data4 run vddd vss sg13g2_and2_1
xclamp_d3 data3 raw_data3 run vddd vss sg13g2_and2_1
xclamp_d2 data2 raw_data2 run vddd vss sg13g2_and2_1
xclamp_d1 data1 raw_data1 run vddd vss sg13g2_and2_1
xclamp_d0 data0 raw_data0 run vddd vss sg13g2_and2_1
xclamp_valid valid raw_valid run vddd vss sg13g2_and2_1
xclamp_ready ready raw_ready run vddd vss sg13g2_and2_1

* wiring
xwire_gate header_gate vss cparasitic c=20f
xwire_rail vddl vss cparasitic c=50f

.ends kirs_logic_supply
