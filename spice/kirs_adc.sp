* KIRS converter core with its interface cells

.subckt kirs_adc vinp vinn vref vdd vss vsub clk pd pd_logic sample comp_en ctl_pa9 ctl_pa8 ctl_pa7 ctl_pa6 ctl_pa5
+ ctl_pa4 ctl_pa3 ctl_pa2 ctl_pa1 ctl_pb9 ctl_pb8 ctl_pb7 ctl_pb6 ctl_pb5 ctl_pb4 ctl_pb3 ctl_pb2 ctl_pb1
+ ctl_na9 ctl_na8 ctl_na7 ctl_na6 ctl_na5 ctl_na4 ctl_na3 ctl_na2 ctl_na1 ctl_nb9 ctl_nb8 ctl_nb7 ctl_nb6
+ ctl_nb5 ctl_nb4 ctl_nb3 ctl_nb2 ctl_nb1 comp

* bias and comparator clock
xbias pd nbias vdd vss vsub kirs_bias
xclk_gate clk_gated clk comp_en_buf vdd vss sg13g2_and2_1
xclk_drive clk_comp clk_gated vdd vss sg13g2_buf_4
xw_clk clk_comp vss cparasitic c=20f

* Interface isolation. The logic's supply is off in power-down, so every line from it is held at its
* sampling state while the logic's own pd is high: a lines and sample and comp_en low, b lines high. The
* raw pd would open the isolation a few ns before the logic's supply is up and let its floating lines switch
* both halves of every array.
xrun_inv run pd_logic vdd vss sg13g2_inv_1
xiso_sample sample_buf sample run vdd vss sg13g2_and2_1
xiso_comp_en comp_en_buf comp_en run vdd vss sg13g2_and2_1
xiso_pa9 pa9_buf ctl_pa9 run vdd vss sg13g2_and2_1
xiso_pa8 pa8_buf ctl_pa8 run vdd vss sg13g2_and2_1
xiso_pa7 pa7_buf ctl_pa7 run vdd vss sg13g2_and2_1
xiso_pa6 pa6_buf ctl_pa6 run vdd vss sg13g2_and2_1
xiso_pa5 pa5_buf ctl_pa5 run vdd vss sg13g2_and2_1
xiso_pa4 pa4_buf ctl_pa4 run vdd vss sg13g2_and2_1
xiso_pa3 pa3_buf ctl_pa3 run vdd vss sg13g2_and2_1
xiso_pa2 pa2_buf ctl_pa2 run vdd vss sg13g2_and2_1
xiso_pa1 pa1_buf ctl_pa1 run vdd vss sg13g2_and2_1
xiso_pb9 pb9_buf ctl_pb9 pd_logic vdd vss sg13g2_or2_1
xiso_pb8 pb8_buf ctl_pb8 pd_logic vdd vss sg13g2_or2_1
xiso_pb7 pb7_buf ctl_pb7 pd_logic vdd vss sg13g2_or2_1
xiso_pb6 pb6_buf ctl_pb6 pd_logic vdd vss sg13g2_or2_1
xiso_pb5 pb5_buf ctl_pb5 pd_logic vdd vss sg13g2_or2_1
xiso_pb4 pb4_buf ctl_pb4 pd_logic vdd vss sg13g2_or2_1
xiso_pb3 pb3_buf ctl_pb3 pd_logic vdd vss sg13g2_or2_1
xiso_pb2 pb2_buf ctl_pb2 pd_logic vdd vss sg13g2_or2_1
xiso_pb1 pb1_buf ctl_pb1 pd_logic vdd vss sg13g2_or2_1
xiso_na9 na9_buf ctl_na9 run vdd vss sg13g2_and2_1
xiso_na8 na8_buf ctl_na8 run vdd vss sg13g2_and2_1
xiso_na7 na7_buf ctl_na7 run vdd vss sg13g2_and2_1
xiso_na6 na6_buf ctl_na6 run vdd vss sg13g2_and2_1
xiso_na5 na5_buf ctl_na5 run vdd vss sg13g2_and2_1
xiso_na4 na4_buf ctl_na4 run vdd vss sg13g2_and2_1
xiso_na3 na3_buf ctl_na3 run vdd vss sg13g2_and2_1
xiso_na2 na2_buf ctl_na2 run vdd vss sg13g2_and2_1
xiso_na1 na1_buf ctl_na1 run vdd vss sg13g2_and2_1
xiso_nb9 nb9_buf ctl_nb9 pd_logic vdd vss sg13g2_or2_1
xiso_nb8 nb8_buf ctl_nb8 pd_logic vdd vss sg13g2_or2_1
xiso_nb7 nb7_buf ctl_nb7 pd_logic vdd vss sg13g2_or2_1
xiso_nb6 nb6_buf ctl_nb6 pd_logic vdd vss sg13g2_or2_1
xiso_nb5 nb5_buf ctl_nb5 pd_logic vdd vss sg13g2_or2_1
xiso_nb4 nb4_buf ctl_nb4 pd_logic vdd vss sg13g2_or2_1
xiso_nb3 nb3_buf ctl_nb3 pd_logic vdd vss sg13g2_or2_1
xiso_nb2 nb2_buf ctl_nb2 pd_logic vdd vss sg13g2_or2_1
xiso_nb1 nb1_buf ctl_nb1 pd_logic vdd vss sg13g2_or2_1

* sampling switches and arrays
xsw_p vinp top_p vinn sample_buf vdd vss vsub kirs_tgate
xsw_n vinn top_n vinp sample_buf vdd vss vsub kirs_tgate
xdac_p top_p pa9_buf pa8_buf pa7_buf pa6_buf pa5_buf pa4_buf pa3_buf pa2_buf pa1_buf pb9_buf pb8_buf pb7_buf
+ pb6_buf pb5_buf pb4_buf pb3_buf pb2_buf pb1_buf vref vdd vss vsub kirs_cdac
xdac_n top_n na9_buf na8_buf na7_buf na6_buf na5_buf na4_buf na3_buf na2_buf na1_buf nb9_buf nb8_buf nb7_buf
+ nb6_buf nb5_buf nb4_buf nb3_buf nb2_buf nb1_buf vref vdd vss vsub kirs_cdac

* comparator, both outputs buffered alike
xcomp top_p top_n clk_comp nbias pd q qb vdd vss vsub kirs_comparator
xbuf_q comp q vdd vss sg13g2_buf_1
xbuf_qb comp_dummy qb vdd vss sg13g2_buf_1

.ends kirs_adc
