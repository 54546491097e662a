KIRS fft: a coherent tone near Nyquist through the whole converter on transistors
.include substrate.sp
.include ../spice/kirs_comparator.sp
.include ../spice/kirs_adc.sp
.include sar_cosim.inc

* 64 conversions of a tone with 31 cycles in them, at -1 dBFS of 0.8 V
.param tclk=16.6667n tconv={12*tclk} vcm=0.65 conversions=64
.param fin={5meg*31/64} amp=0.71301 trun={1.1u+(conversions+1)*tconv+20n}

* supplies, substrate and aggressor
vsa supply_a 0 {vdd}
vsd supply_d 0 {vddd}
xnet supply_a supply_d clk vdda vssa vddd vssd vsub kirs_substrate

* reference through its pin
vref_src vref_pin 0 {vref}
rref vref_pin vref 5

* bit clock
vclk clk_free 0 pulse(0 {vdd} {tclk/2} 100p 100p {tclk/2-100p} {tclk})
rclk clk_free clk 50
rclk_logic clk clk_logic 1

* reset, then the wake-up hold
vrst rst_src 0 pwl(0 0 20n 0 20.1n {vdd})
rrst rst_src rst_n 50
vpd pd 0 0

* tone
vdiff vdiff 0 sin(0 {amp} {fin} 0 0 0)
bvinp vinp_src 0 v={vcm}+v(vdiff)/2
bvinn vinn_src 0 v={vcm}-v(vdiff)/2
rinp vinp_src vinp 100
rinn vinn_src vinn 100

* converter, its interface lines from the logic bridges
xadc vinp vinn vref vdda vssa vsub clk pd pd sample_l comp_en_l
+ ctl_pa9_l ctl_pa8_l ctl_pa7_l ctl_pa6_l ctl_pa5_l ctl_pa4_l ctl_pa3_l ctl_pa2_l ctl_pa1_l
+ ctl_pb9_l ctl_pb8_l ctl_pb7_l ctl_pb6_l ctl_pb5_l ctl_pb4_l ctl_pb3_l ctl_pb2_l ctl_pb1_l
+ ctl_na9_l ctl_na8_l ctl_na7_l ctl_na6_l ctl_na5_l ctl_na4_l ctl_na3_l ctl_na2_l ctl_na1_l
+ ctl_nb9_l ctl_nb8_l ctl_nb7_l ctl_nb6_l ctl_nb5_l ctl_nb4_l ctl_nb3_l ctl_nb2_l ctl_nb1_l comp kirs_adc

* Start from a power-up: the operating point of the sleeping array has floating top plates.
* Start from a power-up: the operating point of the sleeping array has floating top plates.
.tran 100p {trun} uic

.control
save v(vdiff) v(supply_a) v(sample_l) v(valid_l) v(ready_l)
+ v(data9_l) v(data8_l) v(data7_l) v(data6_l) v(data5_l) v(data4_l) v(data3_l) v(data2_l) v(data1_l) v(data0_l)
run

* The tone's value and slope where each tracking phase ends, and the code of that conversion.
let half = v(supply_a)[0] / 2
let code = (v(data9_l) gt half) * 512 + (v(data8_l) gt half) * 256 + (v(data7_l) gt half) * 128
+ + (v(data6_l) gt half) * 64 + (v(data5_l) gt half) * 32 + (v(data4_l) gt half) * 16
+ + (v(data3_l) gt half) * 8 + (v(data2_l) gt half) * 4 + (v(data1_l) gt half) * 2 + (v(data0_l) gt half)
let slope = deriv(v(vdiff))
meas tran t_wake when v(ready_l)=$&half rise=1
let n = 1
while n <= 64
  meas tran t_open when v(sample_l)=$&half fall=$&n td=$&t_wake
  meas tran level find v(vdiff) at=$&t_open
  meas tran rate find slope at=$&t_open
  meas tran t_valid when v(valid_l)=$&half rise=$&n td=$&t_wake
  let t_read = t_valid + 8n
  meas tran code_read find code at=$&t_read
  echo "fft_sample $&n $&t_open $&level $&rate $&code_read"
  let n = n + 1
end
.endc

.end
