* KIRS comparator decision delay at 1 mV overdrive
.include substrate.sp
.include ../spice/kirs_comparator.sp

.param tbit=16.6667n tedge=2n vcm=0.65
.param first=0 second=0 third=0

* supplies, substrate and aggressor
vsa supply_a 0 {vdd}
vsd supply_d 0 {vddd}
xnet supply_a supply_d bclk vdda vssa vddd vssd vsub kirs_substrate

* bench clock, also the aggressor clock
vclk clk_source 0 pulse(0 {vdd} {tedge-50p} 100p 100p {tbit/2-100p} {tbit})
rclk clk_source bclk 50
xclock clk_comp bclk vdda vssa sg13g2_buf_4

* differential input, one value per decision, stepped 3 ns after each edge
vinp source_p 0 pwl(0 {vcm+first/2} {tedge+3n} {vcm+first/2} {tedge+3.1n} {vcm+second/2}
+ {tedge+tbit+3n} {vcm+second/2} {tedge+tbit+3.1n} {vcm+third/2})
vinn source_n 0 pwl(0 {vcm-first/2} {tedge+3n} {vcm-first/2} {tedge+3.1n} {vcm-second/2}
+ {tedge+tbit+3n} {vcm-second/2} {tedge+tbit+3.1n} {vcm-third/2})
rsource_p source_p inp 1k
rsource_n source_n inn 1k
xhold_p inp vssa cap_cmim w=38.2u l=38.2u
xhold_n inn vssa cap_cmim w=38.2u l=38.2u

* device under test
xbias vssa nbias vdda vssa vsub kirs_bias
xdut inp inn clk_comp nbias vssa comp compb vdda vssa vsub kirs_comparator
xload comp_buffered comp vdda vssa sg13g2_buf_1
xloadb compb_buffered compb vdda vssa sg13g2_buf_1

.control
save v(comp) v(compb) v(clk_comp) v(vsub) v(supply_a)

* trip point by bisection, two decisions at a constant input, the second one read
set low = -40e-3
set high = 40e-3
repeat 12
  let middle = ($low + $high) / 2
  alterparam first = $&middle
  alterparam second = $&middle
  alterparam third = $&middle
  reset
  tran 10p 25n 0 20p
  let half = v(supply_a)[0] / 2
  let decision = v(comp)[length(v(comp)) - 1]
  if decision gt half
    set high = "$&middle"
  else
    set low = "$&middle"
  end
  destroy all
end
let trip = ($low + $high) / 2
set trip = "$&trip"

* one decision below, one above, one below, each 1 mV from the trip point
let below = $trip - 1m
let above = $trip + 1m
alterparam first = $&below
alterparam second = $&above
alterparam third = $&below
reset
tran 10p 44n 0 20p
let half = v(supply_a)[0] / 2
meas tran clock_rise_up when v(clk_comp)=$&half rise=2
meas tran clock_rise_down when v(clk_comp)=$&half rise=3
meas tran comp_up when v(comp)=$&half rise=last from=18n to=34n
meas tran comp_down when v(comp)=$&half fall=last from=34n to=44n
meas tran vsub_pp pp v(vsub) from=1n to=44n
let delay_up = comp_up - clock_rise_up
let delay_down = comp_down - clock_rise_down
let delay_1mv_ns = 1e9 * (delay_up + delay_down + abs(delay_up - delay_down)) / 2
let trip_mv = 1e3 * $trip

* both SR outputs high after the first decision has settled
let start = 5n
let late = time gt start
let both = (v(comp) gt half) and (v(compb) gt half) and late
let points = length(both)
let starts = (both[1, points - 1] - both[0, points - 2]) gt 0.5
let sr_glitches = mean(starts) * length(starts)
let vsub_bounce_mv = 1e3 * vsub_pp
print delay_1mv_ns trip_mv sr_glitches vsub_bounce_mv
.endc

.end
