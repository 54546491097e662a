* KIRS capacitor array, one side: weight of each half by .ac, vref as the source
.include ../spice/kirs_cdac.sp
.param vcm=0.65

* supplies and the reference, the only AC source
vsupply vdd 0 {vdd}
vreference vref 0 dc {vref} ac 1
vground vss 0 0
vsubstrate vsub 0 0

* Control lines, all high, so every half sits on vss and only the reference dummy on vref.
* A half joins the dummy while its line is low.
va9 ctl_a9 0 {vdd}
va8 ctl_a8 0 {vdd}
va7 ctl_a7 0 {vdd}
va6 ctl_a6 0 {vdd}
va5 ctl_a5 0 {vdd}
va4 ctl_a4 0 {vdd}
va3 ctl_a3 0 {vdd}
va2 ctl_a2 0 {vdd}
va1 ctl_a1 0 {vdd}
vb9 ctl_b9 0 {vdd}
vb8 ctl_b8 0 {vdd}
vb7 ctl_b7 0 {vdd}
vb6 ctl_b6 0 {vdd}
vb5 ctl_b5 0 {vdd}
vb4 ctl_b4 0 {vdd}
vb3 ctl_b3 0 {vdd}
vb2 ctl_b2 0 {vdd}
vb1 ctl_b1 0 {vdd}

xdut top ctl_a9 ctl_a8 ctl_a7 ctl_a6 ctl_a5 ctl_a4 ctl_a3 ctl_a2 ctl_a1
+ ctl_b9 ctl_b8 ctl_b7 ctl_b6 ctl_b5 ctl_b4 ctl_b3 ctl_b2 ctl_b1 vref vdd vss vsub kirs_cdac

* The top plate is held at the common mode through 1 Gohm, 15000 times the array's reactance at
* the 1 MHz of the analysis. The smallest drivers reach time constants near 1 ns at slow_cold, which
* at 10 MHz took 0.03 LSB off bits 3 and 4, so the analysis runs at 1 MHz.
vkeep keep 0 dc {vcm} ac 0
rkeep top keep 1g

.control
set num_threads = 1
save top vdd i(vkeep)
op
let supply = v(vdd)
set high = "$&supply"

* Total top-plate capacitance, with the top plate driven through 1 mohm and every other node quiet.
* Every later value is turned into fF at once, because a value kept as text has six digits.
alter rkeep = 1m
alter @vkeep[acmag] = 1
alter @vreference[acmag] = 0
ac lin 1 1meg 1meg
let total = abs(imag(i(vkeep))) / (2 * pi * 1meg) * 1e15
set total = "$&total"
alter rkeep = 1g
alter @vkeep[acmag] = 0
alter @vreference[acmag] = 1

ac lin 1 1meg 1meg
let reference = real(v(top)) * $total
set reference = "$&reference"

* one half at a time, each as its capacitance to the top plate in fF
set shares = ( )
foreach half a9 a8 a7 a6 a5 a4 a3 a2 a1 b9 b8 b7 b6 b5 b4 b3 b2 b1
  alter v$half = 0
  ac lin 1 1meg 1meg
  let share = real(v(top)) * $total - $reference
  set shares = ( $shares "$&share" )
  alter v$half = $high
end
let driven = $reference
foreach share $shares
  let driven = driven + $share
end

* One gain over all halves, so only the departure from binary counts, in units of the fitted unit.
let unit = (driven - $reference) / 1022
let departure = 0
set side = a
let bit = 9
foreach share $shares
  let weight = $share / unit
  let away = abs(weight - 2 ^ (bit - 1))
  if away gt departure
    let departure = away
  end
  set number = "$&bit"
  echo "weight_$side$number = $&weight"
  let bit = bit - 1
  if bit lt 1
    let bit = 9
    set side = b
  end
end
let undriven = $total - driven
echo "unit_ff = $&unit"
echo "total_ff = $total"
echo "reference_ff = $reference"
echo "undriven_ff = $&undriven"
echo "binary_departure_lsb = $&departure"
.endc
