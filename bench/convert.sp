KIRS convert: the whole converter on transistors, its logic in d_cosim
.include substrate.sp
.include ../spice/kirs_comparator.sp
.include ../spice/kirs_adc.sp
.include sar_cosim.inc

.param tclk=16.6667n tconv={12*tclk} lsb={0.8/512} vcm=0.65
* power-down entered during the first sampling phase after reset, with the clock stopped at once
.param tpd_on=1095n tpd_off=1395n trun=1402n
* first sampling phase after the wake-up hold, from the logic's hold count
.param ts1=2475n

* supplies, substrate and aggressor
vsa supply_a 0 {vdd}
vsd supply_d 0 {vddd}
xnet supply_a supply_d clk vdda vssa vddd vssd vsub kirs_substrate

* reference through its pin
vref_src vref_pin 0 {vref}
rref vref_pin vref 5

* bit clock, gated off while the system sleeps
vclk_free clk_free 0 pulse(0 1 {tclk/2} 100p 100p {tclk/2-100p} {tclk})
vclk_run clk_run 0 pwl(0 1 {tpd_on} 1 {tpd_on+100p} 0 {trun} 0 {trun+100p} 1)
bclk clk_src 0 v={vdd}*v(clk_free)*v(clk_run)
rclk clk_src clk 50
rclk_logic clk clk_logic 1

* reset and power-down
vrst rst_src 0 pwl(0 0 20n 0 20.1n {vdd})
rrst rst_src rst_n 50
vpd pd_src 0 pwl(0 0 {tpd_on} 0 {tpd_on+100p} {vdd} {tpd_off} {vdd} {tpd_off+100p} 0)
rpd pd_src pd 50

* Input levels in LSB, then volts. Level n is sampled at ts1 + (n - 1) tconv and set 100 ns before.
* The six large levels give codes whose bits 3 to 8 alternate both ways (911, 147, 598, 342, 801 and 168),
* and each sits 0.1 LSB inside a code, so a swapped or stuck data bit moves some code off the line.
.param l1={2.5*lsb} l2=0.6236 l3={-0.5*lsb} l4=-0.5689 l5={0.5*lsb} l6=0.1345 l7={-1.5*lsb} l8=-0.2655
.param l9={1.5*lsb} l10=0.4517 l11={-2.5*lsb} l12=-0.5373 l13={4.5*lsb} l14={-4.5*lsb} l15={2.5*lsb}
vdiff vdiff 0 pwl(0 {l1}
+ {ts1+1*tconv-100n} {l1} {ts1+1*tconv-99.9n} {l2} {ts1+2*tconv-100n} {l2} {ts1+2*tconv-99.9n} {l3}
+ {ts1+3*tconv-100n} {l3} {ts1+3*tconv-99.9n} {l4} {ts1+4*tconv-100n} {l4} {ts1+4*tconv-99.9n} {l5}
+ {ts1+5*tconv-100n} {l5} {ts1+5*tconv-99.9n} {l6} {ts1+6*tconv-100n} {l6} {ts1+6*tconv-99.9n} {l7}
+ {ts1+7*tconv-100n} {l7} {ts1+7*tconv-99.9n} {l8} {ts1+8*tconv-100n} {l8} {ts1+8*tconv-99.9n} {l9}
+ {ts1+9*tconv-100n} {l9} {ts1+9*tconv-99.9n} {l10} {ts1+10*tconv-100n} {l10} {ts1+10*tconv-99.9n} {l11}
+ {ts1+11*tconv-100n} {l11} {ts1+11*tconv-99.9n} {l12} {ts1+12*tconv-100n} {l12} {ts1+12*tconv-99.9n} {l13}
+ {ts1+13*tconv-100n} {l13} {ts1+13*tconv-99.9n} {l14} {ts1+14*tconv-100n} {l14} {ts1+14*tconv-99.9n} {l15})
bvinp vinp_src 0 v={vcm}+v(vdiff)/2
bvinn vinn_src 0 v={vcm}-v(vdiff)/2
rinp vinp_src vinp 100
rinn vinn_src vinn 100

* converter, its interface lines from the logic bridges. The RTL runs on an ideal supply, so its pd is the
* pin itself and takes the isolation too.
xadc vinp vinn vref vdda vssa vsub clk pd pd sample_l comp_en_l
+ ctl_pa9_l ctl_pa8_l ctl_pa7_l ctl_pa6_l ctl_pa5_l ctl_pa4_l ctl_pa3_l ctl_pa2_l ctl_pa1_l
+ ctl_pb9_l ctl_pb8_l ctl_pb7_l ctl_pb6_l ctl_pb5_l ctl_pb4_l ctl_pb3_l ctl_pb2_l ctl_pb1_l
+ ctl_na9_l ctl_na8_l ctl_na7_l ctl_na6_l ctl_na5_l ctl_na4_l ctl_na3_l ctl_na2_l ctl_na1_l
+ ctl_nb9_l ctl_nb8_l ctl_nb7_l ctl_nb6_l ctl_nb5_l ctl_nb4_l ctl_nb3_l ctl_nb2_l ctl_nb1_l comp kirs_adc

* Start from a power-up: the operating point of the sleeping array has floating top plates.
.tran 1n {ts1+15*tconv+20n} uic

.control
save v(vdiff) v(vsub) v(supply_a) i(vsa) i(vref_src) v(pd) v(sample_l) v(valid_l) v(ready_l)
+ v(data9_l) v(data8_l) v(data7_l) v(data6_l) v(data5_l) v(data4_l) v(data3_l) v(data2_l) v(data1_l) v(data0_l)
run

* sampling instants and codes of the fifteen conversions after the wake-up hold
let half = v(supply_a)[0] / 2
let code = (v(data9_l) gt half) * 512 + (v(data8_l) gt half) * 256 + (v(data7_l) gt half) * 128
+ + (v(data6_l) gt half) * 64 + (v(data5_l) gt half) * 32 + (v(data4_l) gt half) * 16
+ + (v(data3_l) gt half) * 8 + (v(data2_l) gt half) * 4 + (v(data1_l) gt half) * 2 + (v(data0_l) gt half)
meas tran t_first_sample when v(sample_l)=0.5 rise=1 td=1.3u
meas tran t_wake when v(ready_l)=0.5 rise=2
let n = 1
while n <= 15
  let t_sampled = t_first_sample + (n - 1) * 200n + 20n
  meas tran level find v(vdiff) at=$&t_sampled
  meas tran t_valid when v(valid_l)=0.5 rise=$&n td=$&t_wake
  let t_read = t_valid + 8n
  meas tran code_read find code at=$&t_read
  echo "level$&n = $&level"
  echo "code$&n = $&code_read"
  let n = n + 1
end

* supply currents, aggressor and reference excluded, and the reference on its own
let t_stop = t_first_sample + 15 * 200n
meas tran i_active avg i(vsa) from=$&t_first_sample to=$&t_stop
let active_current_ua = -i_active * 1e6
meas tran i_reference avg i(vref_src) from=$&t_first_sample to=$&t_stop
let reference_current_ua = -i_reference * 1e6
meas tran t_pd_off when v(pd)=0.6 fall=1
let t_pd_last = t_pd_off - 100n
meas tran i_powerdown avg i(vsa) from=$&t_pd_last to=$&t_pd_off
let powerdown_current_ua = -i_powerdown * 1e6
meas tran vsub_pp pp v(vsub) from=$&t_first_sample to=$&t_stop
let vsub_bounce_mv = vsub_pp * 1000
let first_sample_ns = t_first_sample * 1e9
print first_sample_ns active_current_ua reference_current_ua powerdown_current_ua vsub_bounce_mv
.endc

.end
