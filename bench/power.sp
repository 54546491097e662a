KIRS power: the whole IP on transistors, kirs_adc driven by the routed kirs_sar on its switched supply
.include substrate.sp
.include ../spice/kirs_comparator.sp
.include ../spice/kirs_adc.sp
.include ../build/power/kirs_sar_gates.sp

.param tclk=16.6667n tconv={12*tclk} lsb={0.8/512} vcm=0.65
* The IP powers up asleep and pd is released at 20 ns. ready rises at the 64th falling edge after it
* (1083 ns), and the first sampling phase starts at the next rising edge.
.param trelease=20n ts1=1091.67n
* power-down after the third conversion, early in a low phase, with the clock stopped at once
.param tpd_on=1705n tstop={tpd_on+400n}
.csparam tclk={tclk} tstop={tstop}

* Supplies, substrate and aggressor. The supplies ramp up over 2 ns, because a step onto the uncharged
* deck stopped the run with "Timestep too small" at 4 ns at slow_cold.
vsa supply_a 0 pwl(0 0 2n {vdd})
vsd supply_d 0 pwl(0 0 2n {vddd})
xnet supply_a supply_d clk vdda vssa vddd vssd vsub kirs_substrate

* reference through its pin
vref_src vref_pin 0 {vref}
rref vref_pin vref 5

* bit clock, running from power-up and stopped low for power-down
vclk_free clk_free 0 pulse(0 1 {tclk/2} 100p 100p {tclk/2-100p} {tclk})
vclk_run clk_run 0 pwl(0 1 {tpd_on} 1 {tpd_on+100p} 0)
bclk clk_src 0 v={vdd}*v(clk_free)*v(clk_run)
rclk clk_src clk 50
rclk_logic clk clk_logic 1

* pd high and rst_n high through the supply ramp, as the datasheet asks, then pd released
vrst rst_src 0 pwl(0 0 2n {vddd})
rrst rst_src rst_n 50
vpd pd_src 0 pwl(0 0 2n {vdd} {trelease} {vdd} {trelease+100p} 0 {tpd_on} 0 {tpd_on+100p} {vdd})
rpd pd_src pd 50

* Three levels, each set 100 ns before its sampling phase. Codes 509 and 514 at minus and plus 2.5 LSB
* give every data line both values in conversions judged to one code, and 0.557 V checks the gain.
.param l1={-2.5*lsb} l2=0.557 l3={2.5*lsb}
vdiff vdiff 0 pwl(0 {l1} {ts1+tconv-100n} {l1} {ts1+tconv-99.9n} {l2}
+ {ts1+2*tconv-100n} {l2} {ts1+2*tconv-99.9n} {l3})
bvinp vinp_src 0 v={vcm}+v(vdiff)/2
bvinn vinn_src 0 v={vcm}-v(vdiff)/2
rinp vinp_src vinp 100
rinn vinn_src vinn 100

* converter
xadc vinp vinn vref vdda vssa vsub clk pd pd_logic sample comp_en
+ ctl_pa9 ctl_pa8 ctl_pa7 ctl_pa6 ctl_pa5 ctl_pa4 ctl_pa3 ctl_pa2 ctl_pa1
+ ctl_pb9 ctl_pb8 ctl_pb7 ctl_pb6 ctl_pb5 ctl_pb4 ctl_pb3 ctl_pb2 ctl_pb1
+ ctl_na9 ctl_na8 ctl_na7 ctl_na6 ctl_na5 ctl_na4 ctl_na3 ctl_na2 ctl_na1
+ ctl_nb9 ctl_nb8 ctl_nb7 ctl_nb6 ctl_nb5 ctl_nb4 ctl_nb3 ctl_nb2 ctl_nb1 comp kirs_adc

* The logic sits on the digital supply behind its header, metered by a 0 V source.
vmeter vddd vddd_logic 0
xsupply pd pd_logic vddd_logic vddl vssd vsub
+ raw_data9 raw_data8 raw_data7 raw_data6 raw_data5 raw_data4 raw_data3 raw_data2 raw_data1 raw_data0
+ raw_valid raw_ready data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid ready kirs_logic_supply
xlogic clk_logic rst_n pd_logic comp sample comp_en
+ ctl_pa9 ctl_pa8 ctl_pa7 ctl_pa6 ctl_pa5 ctl_pa4 ctl_pa3 ctl_pa2 ctl_pa1
+ ctl_pb9 ctl_pb8 ctl_pb7 ctl_pb6 ctl_pb5 ctl_pb4 ctl_pb3 ctl_pb2 ctl_pb1
+ ctl_na9 ctl_na8 ctl_na7 ctl_na6 ctl_na5 ctl_na4 ctl_na3 ctl_na2 ctl_na1
+ ctl_nb9 ctl_nb8 ctl_nb7 ctl_nb6 ctl_nb5 ctl_nb4 ctl_nb3 ctl_nb2 ctl_nb1
+ raw_data9 raw_data8 raw_data7 raw_data6 raw_data5 raw_data4 raw_data3 raw_data2 raw_data1 raw_data0
+ raw_valid raw_ready vddl vssd kirs_sar_gates

* the system's register inputs on the outputs
xload_d9 load_d9 data9 vddd vssd sg13g2_buf_1
xload_d8 load_d8 data8 vddd vssd sg13g2_buf_1
xload_d7 load_d7 data7 vddd vssd sg13g2_buf_1
xload_d6 load_d6 data6 vddd vssd sg13g2_buf_1
xload_d5 load_d5 data5 vddd vssd sg13g2_buf_1
xload_d4 load_d4 data4 vddd vssd sg13g2_buf_1
xload_d3 load_d3 data3 vddd vssd sg13g2_buf_1
xload_d2 load_d2 data2 vddd vssd sg13g2_buf_1
xload_d1 load_d1 data1 vddd vssd sg13g2_buf_1
xload_d0 load_d0 data0 vddd vssd sg13g2_buf_1
xload_valid load_valid valid vddd vssd sg13g2_buf_1
xload_ready load_ready ready vddd vssd sg13g2_buf_1

* From a power-up. About 3300 MOS are evaluated at every time point. The run keeps ngspice's own
* truncation tolerance through the supply ramp and the release, because with it raised to 15 or 25
* it stopped there with "Timestep too small" on vdda at one corner or another. From 60 ns on it runs
* with 25, which took 1.6 times less CPU over the next 340 ns at typical.
.tran 1n {tstop} uic

.control
set num_threads=1
save v(vdiff) v(vsub) v(supply_a) v(supply_d) v(vddd) v(vddl) v(pd_logic) i(vsa) i(vmeter) i(vref_src) v(pd)
+ v(sample) v(valid) v(ready) v(clk) v(comp_en)
+ v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
+ v(ctl_pa9) v(ctl_pa8) v(ctl_pa7) v(ctl_pa6) v(ctl_pa5) v(ctl_pa4) v(ctl_pa3) v(ctl_pa2) v(ctl_pa1)
+ v(ctl_pb9) v(ctl_pb8) v(ctl_pb7) v(ctl_pb6) v(ctl_pb5) v(ctl_pb4) v(ctl_pb3) v(ctl_pb2) v(ctl_pb1)
+ v(ctl_na9) v(ctl_na8) v(ctl_na7) v(ctl_na6) v(ctl_na5) v(ctl_na4) v(ctl_na3) v(ctl_na2) v(ctl_na1)
+ v(ctl_nb9) v(ctl_nb8) v(ctl_nb7) v(ctl_nb6) v(ctl_nb5) v(ctl_nb4) v(ctl_nb3) v(ctl_nb2) v(ctl_nb1)
+ v(xadc.sample_buf) v(xadc.comp_en_buf)
+ v(xadc.pa9_buf) v(xadc.pa8_buf) v(xadc.pa7_buf) v(xadc.pa6_buf) v(xadc.pa5_buf) v(xadc.pa4_buf)
+ v(xadc.pa3_buf) v(xadc.pa2_buf) v(xadc.pa1_buf)
+ v(xadc.pb9_buf) v(xadc.pb8_buf) v(xadc.pb7_buf) v(xadc.pb6_buf) v(xadc.pb5_buf) v(xadc.pb4_buf)
+ v(xadc.pb3_buf) v(xadc.pb2_buf) v(xadc.pb1_buf)
+ v(xadc.na9_buf) v(xadc.na8_buf) v(xadc.na7_buf) v(xadc.na6_buf) v(xadc.na5_buf) v(xadc.na4_buf)
+ v(xadc.na3_buf) v(xadc.na2_buf) v(xadc.na1_buf)
+ v(xadc.nb9_buf) v(xadc.nb8_buf) v(xadc.nb7_buf) v(xadc.nb6_buf) v(xadc.nb5_buf) v(xadc.nb4_buf)
+ v(xadc.nb3_buf) v(xadc.nb2_buf) v(xadc.nb1_buf)
stop when time > 60n
run
delete all
option trtol=25
resume

* A transient that stops early prints nothing, so the run fails.
let t_end = time[length(time) - 1]
if t_end < tstop - 1n
  echo "power: the transient stopped at $&t_end s"
  quit 1
end

* The interface lines for meas/power_timing.py, which times them against the clock edges.
write power_lines.raw v(supply_d) v(clk) v(comp_en)
+ v(ctl_pa9) v(ctl_pa8) v(ctl_pa7) v(ctl_pa6) v(ctl_pa5) v(ctl_pa4) v(ctl_pa3) v(ctl_pa2) v(ctl_pa1)
+ v(ctl_pb9) v(ctl_pb8) v(ctl_pb7) v(ctl_pb6) v(ctl_pb5) v(ctl_pb4) v(ctl_pb3) v(ctl_pb2) v(ctl_pb1)
+ v(ctl_na9) v(ctl_na8) v(ctl_na7) v(ctl_na6) v(ctl_na5) v(ctl_na4) v(ctl_na3) v(ctl_na2) v(ctl_na1)
+ v(ctl_nb9) v(ctl_nb8) v(ctl_nb7) v(ctl_nb6) v(ctl_nb5) v(ctl_nb4) v(ctl_nb3) v(ctl_nb2) v(ctl_nb1)
+ v(xadc.sample_buf) v(xadc.comp_en_buf)
+ v(xadc.pa9_buf) v(xadc.pa8_buf) v(xadc.pa7_buf) v(xadc.pa6_buf) v(xadc.pa5_buf) v(xadc.pa4_buf)
+ v(xadc.pa3_buf) v(xadc.pa2_buf) v(xadc.pa1_buf)
+ v(xadc.pb9_buf) v(xadc.pb8_buf) v(xadc.pb7_buf) v(xadc.pb6_buf) v(xadc.pb5_buf) v(xadc.pb4_buf)
+ v(xadc.pb3_buf) v(xadc.pb2_buf) v(xadc.pb1_buf)
+ v(xadc.na9_buf) v(xadc.na8_buf) v(xadc.na7_buf) v(xadc.na6_buf) v(xadc.na5_buf) v(xadc.na4_buf)
+ v(xadc.na3_buf) v(xadc.na2_buf) v(xadc.na1_buf)
+ v(xadc.nb9_buf) v(xadc.nb8_buf) v(xadc.nb7_buf) v(xadc.nb6_buf) v(xadc.nb5_buf) v(xadc.nb4_buf)
+ v(xadc.nb3_buf) v(xadc.nb2_buf) v(xadc.nb1_buf)

* logic levels against half the settled digital supply
let half = v(supply_d)[length(time) - 1] / 2

* release from power-down: the logic's pd, and the falling edges of clk up to ready
meas tran t_release when v(pd)=$&half fall=1
meas tran t_logic_release when v(pd_logic)=$&half fall=1
meas tran vddl_release find v(vddl) at=$&t_logic_release
meas tran vddd_release find v(vddd) at=$&t_logic_release
meas tran t_wake when v(ready)=$&half rise=1
meas tran t_first_edge when v(clk)=$&half fall=1 td=$&t_release
let release_ns = (t_logic_release - t_release) * 1e9
let release_vddl_share = vddl_release / vddd_release
let wake_edges = floor((t_wake - t_first_edge) / tclk) + 1

* codes of the three conversions after the wake-up hold
let code = (v(data9) gt half) * 512 + (v(data8) gt half) * 256 + (v(data7) gt half) * 128
+ + (v(data6) gt half) * 64 + (v(data5) gt half) * 32 + (v(data4) gt half) * 16
+ + (v(data3) gt half) * 8 + (v(data2) gt half) * 4 + (v(data1) gt half) * 2 + (v(data0) gt half)
meas tran t_first_sample when v(sample)=$&half rise=1 td=$&t_wake
let n = 1
while n <= 3
  let t_sampled = t_first_sample + (n - 1) * 200n + 20n
  meas tran level find v(vdiff) at=$&t_sampled
  meas tran t_valid when v(valid)=$&half rise=$&n td=$&t_wake
  let t_read = t_valid + 8n
  meas tran code_read find code at=$&t_read
  echo "level$&n = $&level"
  echo "code$&n = $&code_read"
  let n = n + 1
end

* currents: analog supply and the logic's metered supply, aggressor and reference excluded
let t_stop = t_first_sample + 3 * 200n
meas tran i_analog avg i(vsa) from=$&t_first_sample to=$&t_stop
meas tran i_logic avg i(vmeter) from=$&t_first_sample to=$&t_stop
meas tran i_reference avg i(vref_src) from=$&t_first_sample to=$&t_stop
let t_pd_last = tstop - 100n
meas tran i_analog_pd avg i(vsa) from=$&t_pd_last to=$&tstop
meas tran i_logic_pd avg i(vmeter) from=$&t_pd_last to=$&tstop
let analog_current_ua = -i_analog * 1e6
let logic_current_ua = i_logic * 1e6
let logic_charge_pc = i_logic * tclk * 1e12
let active_current_ua = analog_current_ua + logic_current_ua
let reference_current_ua = -i_reference * 1e6
let analog_powerdown_ua = -i_analog_pd * 1e6
let logic_powerdown_ua = i_logic_pd * 1e6
let powerdown_current_ua = analog_powerdown_ua + logic_powerdown_ua

* the logic's supply while converting
meas tran vddl_low min v(vddl) from=$&t_first_sample to=$&t_stop
let vddl_droop_mv = (2 * half - vddl_low) * 1000

meas tran vsub_pp pp v(vsub) from=$&t_first_sample to=$&t_stop
let vsub_bounce_mv = vsub_pp * 1000
let release_at_ns = t_release * 1e9
let wake_ns = t_wake * 1e9
let first_sample_ns = t_first_sample * 1e9
let converted_ns = t_stop * 1e9
print release_ns release_vddl_share wake_edges release_at_ns wake_ns first_sample_ns converted_ns
print active_current_ua analog_current_ua logic_current_ua logic_charge_pc reference_current_ua
print powerdown_current_ua analog_powerdown_ua logic_powerdown_ua vddl_droop_mv vsub_bounce_mv

.endc

.end
