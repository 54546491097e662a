KIRS sampling switch on-resistance over the input range

* Nine switches, one per input level. b is held 10 mV above a, so the
* current into b late in a sampling phase gives the on-resistance.
.param tbit={200n/12}
.param ton={3*tbit}
.param toff={200n - 3*tbit}
.param step=10m

vsupply vdd 0 {vdd}
vground vss 0 0
vsubstrate vsub 0 0
vopposite opposite 0 0.65

* two conversions, each ending in a sampling phase of three bit periods
vctl ctl 0 pulse(0 {vdd} {toff} 100p 100p {ton - 100p} 200n)

va1 a1 0 0.25
va2 a2 0 0.35
va3 a3 0 0.45
va4 a4 0 0.55
va5 a5 0 0.65
va6 a6 0 0.75
va7 a7 0 0.85
va8 a8 0 0.95
va9 a9 0 1.05
vb1 b1 a1 {step}
vb2 b2 a2 {step}
vb3 b3 a3 {step}
vb4 b4 a4 {step}
vb5 b5 a5 {step}
vb6 b6 a6 {step}
vb7 b7 a7 {step}
vb8 b8 a8 {step}
vb9 b9 a9 {step}

x1 a1 b1 opposite ctl vdd vss vsub kirs_tgate
x2 a2 b2 opposite ctl vdd vss vsub kirs_tgate
x3 a3 b3 opposite ctl vdd vss vsub kirs_tgate
x4 a4 b4 opposite ctl vdd vss vsub kirs_tgate
x5 a5 b5 opposite ctl vdd vss vsub kirs_tgate
x6 a6 b6 opposite ctl vdd vss vsub kirs_tgate
x7 a7 b7 opposite ctl vdd vss vsub kirs_tgate
x8 a8 b8 opposite ctl vdd vss vsub kirs_tgate
x9 a9 b9 opposite ctl vdd vss vsub kirs_tgate

.control
set num_threads=1
save vb1#branch vb2#branch vb3#branch vb4#branch vb5#branch vb6#branch vb7#branch vb8#branch vb9#branch
let run_end = 0
tran 200p 400n
let run_end = time[length(time) - 1]
if run_end lt 399.9n
  echo "tgate_ron: the transient stopped at $&run_end s"
  quit 1
end

* The second sampling phase runs from 350 ns to 400 ns, and the current is
* averaged over its last 5 ns but one.
let ron_max_ohm = 0
let ron_min_ohm = 1e12
let ron_max_level_v = 0
foreach k 1 2 3 4 5 6 7 8 9
  let sample_current = 0
  meas tran sample_current avg i(vb$k) from=394n to=399n
  if sample_current eq 0
    echo "tgate_ron: no current read at level $k"
    quit 1
  end
  let level = 0.15 + 0.1 * $k
  let ron = 10m / abs(sample_current)
  echo "ron_level $&level $&ron"
  if ron gt ron_max_ohm
    let ron_max_ohm = ron
    let ron_max_level_v = level
  end
  if ron lt ron_min_ohm
    let ron_min_ohm = ron
  end
end
print ron_max_ohm ron_min_ohm ron_max_level_v
.endc

.end
