KIRS logic supply: release from power-down, droop at the clock edges and leakage of kirs_logic_supply
.include substrate.sp

.param tclk=16.6667n trelease=20n tpd_on={trelease+24*tclk+2n} tstop={tpd_on+300n}
.param ramp_end=2n pd_start={vddd} pd_end={vddd} clock_on=1
* The routed logic draws 0.8 to 1.1 pC from vddl at every falling edge of clk (the power testbench's logic
* current over the clock rate). A kit inverter charging 0.75 pF at each falling edge draws the same.
.param edge_load=0.75p
.csparam tclk={tclk} trelease={trelease} tpd_on={tpd_on} tstop={tstop}

* supplies, substrate and aggressor
vsa supply_a 0 pwl(0 0 {ramp_end} {vdd})
vsd supply_d 0 pwl(0 0 {ramp_end} {vddd})
xnet supply_a supply_d clk vdda vssa vddd vssd vsub kirs_substrate

* bit clock, stopped low for power-down
vclk_free clk_free 0 pulse(0 1 {tclk/2} 100p 100p {tclk/2-100p} {tclk})
vclk_run clk_run 0 pwl(0 {clock_on} {tpd_on} {clock_on} {tpd_on+100p} 0)
bclk clk_src 0 v={vddd}*v(clk_free)*v(clk_run)
rclk clk_src clk 50

* pd high through the supply ramp, released, then power-down again
vpd pd_src 0 pwl(0 0 2n {pd_start} {trelease} {pd_start} {trelease+100p} 0 {tpd_on} 0 {tpd_on+100p} {pd_end})
rpd pd_src pd 50

* supply switch on the digital supply, metered, with the logic's outputs low
vmeter vddd vddd_switch 0
xsupply pd pd_logic vddd_switch vddl vssd vsub
+ vssd vssd vssd vssd vssd vssd vssd vssd vssd vssd vssd vssd
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid ready kirs_logic_supply

* the logic's charge at each falling edge
xedge edge clk vddl vssd sg13g2_inv_8
xedge_load edge vssd cparasitic c={edge_load}

.control
set num_threads=1
save v(supply_d) v(vddd) v(vddl) v(pd) v(pd_logic) i(vmeter)

* case one, release with the supply up, clock edges, then power-down with the clock stopped
tran 1n $&tstop 0 100p uic
let run_end = time[length(time) - 1]
if run_end lt tstop - 1n
  echo "logic_supply: the release case stopped at $&run_end s"
  quit 1
end
let half = v(supply_d)[length(time) - 1] / 2
meas tran t_release when v(pd)=$&half fall=1
meas tran t_logic_release when v(pd_logic)=$&half fall=1
meas tran vddl_release find v(vddl) at=$&t_logic_release
meas tran vddd_release find v(vddd) at=$&t_logic_release
let release_ns = (t_logic_release - t_release) * 1e9
let release_vddl_share = vddl_release / vddd_release

* inrush while vddl charges, before the next falling edge of clk
let t_inrush_end = trelease + 13n
meas tran i_inrush max i(vmeter) from=$&trelease to=$&t_inrush_end
let inrush_ma = i_inrush * 1e3

* droop at the edges once the rail has settled, against the settled digital supply
let t_settled = trelease + 100n
meas tran vddl_low min v(vddl) from=$&t_settled to=$&tpd_on
let droop_mv = (2 * half - vddl_low) * 1000

let t_pd_last = tstop - 100n
meas tran i_pd avg i(vmeter) from=$&t_pd_last to=$&tstop
let powerdown_ua = i_pd * 1e6
set release_ns = "$&release_ns"
set release_vddl_share = "$&release_vddl_share"
set droop_mv = "$&droop_mv"
set powerdown_ua = "$&powerdown_ua"
set inrush_ma = "$&inrush_ma"
destroy all

* case two, a 10 us supply ramp with pd low and the clock stopped, which the datasheet rules out
alterparam ramp_end = 10u
alterparam pd_start = 0
alterparam pd_end = 0
alterparam clock_on = 0
reset
tran 10n 12u 0 10n uic
let run_end = time[length(time) - 1]
if run_end lt 11.999u
  echo "logic_supply: the ramp case stopped at $&run_end s"
  quit 1
end
meas tran ramp_pd_logic_peak max v(pd_logic) from=0 to=11u
let peak_half = ramp_pd_logic_peak / 2
meas tran t_ramp_release when v(pd_logic)=$&peak_half fall=1
meas tran ramp_release_vddl find v(vddl) at=$&t_ramp_release

let release_ns = $release_ns
let release_vddl_share = $release_vddl_share
let droop_mv = $droop_mv
let powerdown_ua = $powerdown_ua
let inrush_ma = $inrush_ma
let ramp_release_vddl_v = ramp_release_vddl
let ramp_pd_logic_peak_v = ramp_pd_logic_peak
print release_ns release_vddl_share inrush_ma droop_mv powerdown_ua ramp_release_vddl_v ramp_pd_logic_peak_v
.endc

.end
