* KIRS SR output latch
.subckt kirs_srlatch sn rn q qb vdd vss vsub

* set half, set_node = nand(sn, reset_node)
xset_p set_node sn vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u $ weak, threshold skewed low
xset_keep set_node reset_node vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ keeper
xset_hold set_node reset_node set_stack vsub sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ feedback
xset_n set_stack sn vss vsub sg13_lv_nmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ low VT at 0.3 um, threshold below 0.4 vdd

* reset half, reset_node = nand(rn, set_node)
xreset_p reset_node rn vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u $ weak, threshold skewed low
xreset_keep reset_node set_node vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ keeper
xreset_hold reset_node set_node reset_stack vsub sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ feedback
xreset_n reset_stack rn vss vsub sg13_lv_nmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ low VT at 0.3 um, threshold below 0.4 vdd

* Each output inverts the opposite half, so the output that falls always moves first and q, qb are never high together.
xq_p q reset_node vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives buf_1 and wiring
xq_n q reset_node vss vsub sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives buf_1 and wiring
xqb_p qb set_node vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives buf_1 and wiring
xqb_n qb set_node vss vsub sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives buf_1 and wiring

.ends kirs_srlatch
