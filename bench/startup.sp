* KIRS bias start-up after power-down and after a supply ramp
.include substrate.sp
.include ../spice/kirs_comparator.sp

.param tbit=16.6667n vcm=0.65
.param supply_start={vdd} ramp_end=10n pd_start={vdd} pd_release=1u

* supplies, substrate and aggressor
vsa supply_a 0 pwl(0 {supply_start} {ramp_end} {vdd})
vsd supply_d 0 pwl(0 {supply_start*vddd/vdd} {ramp_end} {vddd})
xnet supply_a supply_d bclk vdda vssa vddd vssd vsub kirs_substrate

* bit clock, for the aggressor
vclk clk_source 0 pulse(0 {vdd} 5n 100p 100p {tbit/2-100p} {tbit})
rclk clk_source bclk 50

* power-down, a logic level with a real edge
vpd pd_source 0 pwl(0 {pd_start} {pd_release} {pd_start} {pd_release+100p} 0)
rpd pd_source pd 50

* The bias settles in about 100 ns, and the aggressor's edges set the time steps. trtol 25 against
* ngspice's 7 gave the same settle_ns within 0.2 ns and currents within 0.01 % at the three corners, in
* two thirds of the CPU time (doc/design_notes.md).
.options trtol=25

* current sense, each supply pin on its own
vsense_bias vdda vdd_bias 0
vsense_pre vdda vdd_pre 0

* bias and its load, the comparator
xbias pd nbias vdd_bias vssa vsub kirs_bias
vcm cm_source 0 {vcm}
rsource_p cm_source inp 1k
rsource_n cm_source inn 1k
* The comparator clock stays low, as comp_en holds it while the bias settles after power-down, so the
* StrongARM latch sits in its reset and the bias sees the preamplifier tail as its only load.
xcomp inp inn vssa nbias pd comp compb vdd_pre vssa vsub kirs_comparator

.control
save i(vsense_bias) i(vsense_pre) v(pd) v(vsub) v(supply_a)

* A run that stops early prints no figure and fails, because the
* averages below would still read a value from the part it finished.

* The bias current is averaged over one bit-clock period before it is judged, because the clock
* edges put short capacitive spikes of several uA on the supply pin. The average is placed at the
* end of its window, so it can only lag.
let window = 100
let tstep = 16.6667n / window

* case one, release from power-down with the supply up
tran $&tstep 4u 0 1n
let run_end = time[length(time) - 1]
if run_end lt 3.999u
  echo "startup: the power-down case stopped at $&run_end s"
  quit 1
end
let half = v(supply_a)[0] / 2
meas tran release when v(pd)=$&half fall=1
let pd_supply = i(vsense_bias) + i(vsense_pre)
meas tran pd_current avg pd_supply from=0.9u to=1u
meas tran vsub_max max v(vsub)
meas tran vsub_min min v(vsub)
let bounce_pd = vsub_max - vsub_min
set release = "$&release"
set pd_current = "$&pd_current"
set bounce_pd = "$&bounce_pd"
linearize i(vsense_bias)
let count = length(time)
let charge = integ(i(vsense_bias))
let mean_current = (charge[window,count-1] - charge[0,count-1-window]) / (time[window] - time[0])
let end_time = time[window,count-1]
let final = mean(mean_current[count-1-window*12,count-1-window])
let outside = (abs(mean_current - final) gt 0.01 * final) * (end_time gt $release)
let last = maximum(outside * vector(length(outside)))
let settle_pd = end_time[last] - $release
if settle_pd lt 0
  let settle_pd = 0
end
set settle_pd = "$&settle_pd"
set bias_current = "$&final"
destroy all

* case two, supply ramp over 10 us with pd low, timed from the end of the ramp
set ramp_end = 10u
alterparam supply_start = 0
alterparam ramp_end = $ramp_end
alterparam pd_start = 0
reset
tran $&tstep 13u 0 1n
let run_end = time[length(time) - 1]
if run_end lt 12.999u
  echo "startup: the supply-ramp case stopped at $&run_end s"
  quit 1
end
meas tran vsub_max max v(vsub)
meas tran vsub_min min v(vsub)
let bounce_ramp = vsub_max - vsub_min
set bounce_ramp = "$&bounce_ramp"
linearize i(vsense_bias)
let count = length(time)
let charge = integ(i(vsense_bias))
let mean_current = (charge[window,count-1] - charge[0,count-1-window]) / (time[window] - time[0])
let end_time = time[window,count-1]
let final = mean(mean_current[count-1-window*12,count-1-window])
let outside = (abs(mean_current - final) gt 0.01 * final) * (end_time gt $ramp_end)
let last = maximum(outside * vector(length(outside)))
let settle_ramp = end_time[last] - $ramp_end
if settle_ramp lt 0
  let settle_ramp = 0
end
let ramp_index = maximum((end_time lt $ramp_end) * vector(length(end_time))) + 1
let ramp_ratio = mean_current[ramp_index] / final

* figures
let settle_pd_ns = $settle_pd * 1e9
let settle_ramp_ns = settle_ramp * 1e9
let settle_ns = settle_pd_ns
if settle_ramp_ns gt settle_pd_ns
  let settle_ns = settle_ramp_ns
end
let bias_current_ua = $bias_current * 1e6
let ramp_current_ratio = ramp_ratio
let pd_current_ua = $pd_current * 1e6
let vsub_bounce_mv = $bounce_pd * 1e3
if $bounce_ramp gt $bounce_pd
  let vsub_bounce_mv = $bounce_ramp * 1e3
end
echo "settle_ns = $&settle_ns"
echo "settle_pd_ns = $&settle_pd_ns"
echo "settle_ramp_ns = $&settle_ramp_ns"
echo "bias_current_ua = $&bias_current_ua"
echo "ramp_current_ratio = $&ramp_current_ratio"
echo "pd_current_ua = $&pd_current_ua"
echo "vsub_bounce_mv = $&vsub_bounce_mv"
.endc

.end
