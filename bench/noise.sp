* KIRS comparator input-referred noise and preamplifier bias
.include substrate.sp
.include ../spice/kirs_comparator.sp

* ngspice has no periodic noise analysis, so the figures are an estimate from .noise. KLU breaks .noise.
.options sparse

.param tbit=16.6667n tedge=2n vcm=0.65
.param tail_gate=0.4 tail_drain=0.2 latch_gate=0.6 latch_source=0.1 latch_drain=0.8 choke=1n

* supplies, substrate and aggressor
vsa supply_a 0 {vdd}
vsd supply_d 0 {vddd}
xnet supply_a supply_d bclk vdda vssa vddd vssd vsub kirs_substrate

* bench clock, also the aggressor clock
vclk clk_source 0 pulse(0 {vdd} {tedge-50p} 100p 100p {tbit/2-100p} {tbit})
rclk clk_source bclk 50
xclock clk_comp bclk vdda vssa sg13g2_buf_4

* inputs at the common mode, inp carries the small signal
vinp source_p 0 dc {vcm} ac 1
vinn source_n 0 dc {vcm}
rsource_p source_p inp 1k
rsource_n source_n inn 1k
xhold_p inp vssa cap_cmim w=38.2u l=38.2u
xhold_n inn vssa cap_cmim w=38.2u l=38.2u

* device under test, latch in reset during .op
xbias vssa nbias vdda vssa vsub kirs_bias
xdut inp inn clk_comp nbias vssa comp compb vdda vssa vsub kirs_comparator
xload comp_buffered comp vdda vssa sg13g2_buf_1
xloadb compb_buffered compb vdda vssa sg13g2_buf_1

* replica of one tail unit, biased like the tail, for the model's saturation voltage
vtail_g tail_g 0 {tail_gate}
vtail_d tail_d 0 {tail_drain}
xtail_replica tail_d tail_g 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* replica of one latch input device at its mid-integration bias, same size as in kirs_strongarm
* The choke holds the drain bias at DC and is open at noise frequencies, so inoise is the device's own gate-referred noise.
* It is made large only for that last analysis, because 1 kH stops the transient.
vlatch_g latch_g 0 {latch_gate} ac 1
vlatch_s latch_s 0 {latch_source}
vlatch_d latch_supply 0 {latch_drain}
lchoke latch_supply latch_d {choke}
xlatch_replica latch_d latch_g latch_s 0 sg13_lv_nmos w=3u l=0.2u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u

.control
save all

* preamplifier gain and output noise at the input common mode
op
let tail_vgs = v(nbias)
let tail_vds = v(xdut.xpreamp.mirror)
set tail_vgs = "$&tail_vgs"
set tail_vds = "$&tail_vds"
ac lin 1 1meg 1meg
let gain = mag(v(xdut.amp_p) - v(xdut.amp_n))
set preamp_gain = "$&gain"
noise v(xdut.amp_p, xdut.amp_n) vinp dec 20 1k 100g
setplot noise2
set preamp_out = "$&onoise_total"

* integration time and latch pair bias, from the first decision at zero input
tran 10p 6n 0 10p
let half = v(supply_a)[0] / 2
let out_common = (v(xdut.latch_p) + v(xdut.latch_n)) / 2
let amp_common = (v(xdut.amp_p) + v(xdut.amp_n)) / 2
let inner_common = (v(xdut.xlatch.inner_p) + v(xdut.xlatch.inner_n)) / 2
* The PMOS pair takes over once the outputs have fallen by about abs(VTP), taken as vdd/3.
let integration_level = 2 * v(supply_a)[0] / 3
meas tran clock_edge when v(clk_comp)=$&half rise=1
meas tran integration_end when out_common=$&integration_level fall=1
let integration_time = integration_end - clock_edge
let middle = clock_edge + integration_time / 2
meas tran pair_gate find amp_common at=$&middle
meas tran pair_source find v(xdut.xlatch.common) at=$&middle
meas tran pair_drain find inner_common at=$&middle
meas tran vsub_pp pp v(vsub) from=1n to=6n
let bandwidth = 1 / (2 * integration_time)
set bandwidth = "$&bandwidth"
set integration_time = "$&integration_time"
set vsub_pp = "$&vsub_pp"

* latch pair noise over 1/(2 T_int), and the tail saturation voltage from the replica
alterparam tail_gate = $tail_vgs
alterparam tail_drain = $tail_vds
alterparam latch_gate = $&pair_gate
alterparam latch_source = $&pair_source
alterparam latch_drain = $&pair_drain
alterparam choke = 1k
reset
op
let tail_vdsat = @n.xtail_replica.nsg13_lv_nmos[vdss]
set tail_vdsat = "$&tail_vdsat"
noise v(latch_d) vlatch_g lin 200 1meg $bandwidth
setplot noise4
set latch_in = "$&inoise_total"

let preamp_gain = $preamp_gain
let preamp_noise_mv_rms = 1e3 * $preamp_out / preamp_gain
let latch_noise_mv_rms = 1e3 * sqrt(2) * $latch_in / preamp_gain
let noise_mv_rms = sqrt(preamp_noise_mv_rms^2 + latch_noise_mv_rms^2)
let tail_margin_mv = 1e3 * ($tail_vds - $tail_vdsat)
let integration_ps = 1e12 * $integration_time
let vsub_bounce_mv = 1e3 * $vsub_pp
print noise_mv_rms preamp_noise_mv_rms latch_noise_mv_rms preamp_gain tail_margin_mv integration_ps vsub_bounce_mv
.endc

.end
