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
save ctl vdd vss vsub a9 b9
save vb1#branch vb2#branch vb3#branch vb4#branch vb5#branch vb6#branch vb7#branch vb8#branch vb9#branch
save x9.ctl_n x9.on x9.off x9.release x9.gate x9.boot_top x9.boot_bot x9.pass_gate x9.casc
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

* Device stress on the switch at 1.05 V, over both conversions: drain to
* source, gate to drain or source, and bulk to any other terminal.
define worse(x, y) (x gt y) * x + (x le y) * y
define across(x, y) vecmax(abs(x - y))
let a = v(a9)
let b = v(b9)
let ctl = v(ctl)
let vdd_pin = v(vdd)
let vss_pin = v(vss)
let vsub_pin = v(vsub)
let ctl_n = v(x9.ctl_n)
let on = v(x9.on)
let off = v(x9.off)
let release = v(x9.release)
let gate = v(x9.gate)
let boot_top = v(x9.boot_top)
let boot_bot = v(x9.boot_bot)
let pass_gate = v(x9.pass_gate)
let casc = v(x9.casc)
let stress_vds_max_v = 0
let stress_vgs_max_v = 0
let stress_bulk_max_v = 0
let vds = across(ctl_n, vss_pin)
let vgs = worse(across(ctl, vss_pin), across(ctl, ctl_n))
let vbulk = worse(across(vsub_pin, ctl), worse(across(vsub_pin, ctl_n), across(vsub_pin, vss_pin)))
echo "stress xmn1 $&vds $&vgs $&vbulk"
let stress_vds_max_v = worse(stress_vds_max_v, vds)
let stress_vgs_max_v = worse(stress_vgs_max_v, vgs)
let stress_bulk_max_v = worse(stress_bulk_max_v, vbulk)
let vds = across(ctl_n, vdd_pin)
let vgs = worse(across(ctl, vdd_pin), across(ctl, ctl_n))
let vbulk = worse(across(vdd_pin, ctl), worse(across(vdd_pin, ctl_n), across(vdd_pin, vdd_pin)))
echo "stress xmp1 $&vds $&vgs $&vbulk"
let stress_vds_max_v = worse(stress_vds_max_v, vds)
let stress_vgs_max_v = worse(stress_vgs_max_v, vgs)
let stress_bulk_max_v = worse(stress_bulk_max_v, vbulk)
let vds = across(on, vss_pin)
let vgs = worse(across(ctl_n, vss_pin), across(ctl_n, on))
let vbulk = worse(across(vsub_pin, ctl_n), worse(across(vsub_pin, on), across(vsub_pin, vss_pin)))
echo "stress xmn2 $&vds $&vgs $&vbulk"
let stress_vds_max_v = worse(stress_vds_max_v, vds)
let stress_vgs_max_v = worse(stress_vgs_max_v, vgs)
let stress_bulk_max_v = worse(stress_bulk_max_v, vbulk)
let vds = across(on, vdd_pin)
let vgs = worse(across(ctl_n, vdd_pin), across(ctl_n, on))
let vbulk = worse(across(vdd_pin, ctl_n), worse(across(vdd_pin, on), across(vdd_pin, vdd_pin)))
echo "stress xmp2 $&vds $&vgs $&vbulk"
let stress_vds_max_v = worse(stress_vds_max_v, vds)
let stress_vgs_max_v = worse(stress_vgs_max_v, vgs)
let stress_bulk_max_v = worse(stress_bulk_max_v, vbulk)
let vds = across(off, vss_pin)
let vgs = worse(across(on, vss_pin), across(on, off))
let vbulk = worse(across(vsub_pin, on), worse(across(vsub_pin, off), across(vsub_pin, vss_pin)))
echo "stress xmn3 $&vds $&vgs $&vbulk"
let stress_vds_max_v = worse(stress_vds_max_v, vds)
let stress_vgs_max_v = worse(stress_vgs_max_v, vgs)
let stress_bulk_max_v = worse(stress_bulk_max_v, vbulk)
let vds = across(off, vdd_pin)
let vgs = worse(across(on, vdd_pin), across(on, off))
let vbulk = worse(across(vdd_pin, on), worse(across(vdd_pin, off), across(vdd_pin, vdd_pin)))
echo "stress xmp3 $&vds $&vgs $&vbulk"
let stress_vds_max_v = worse(stress_vds_max_v, vds)
let stress_vgs_max_v = worse(stress_vgs_max_v, vgs)
let stress_bulk_max_v = worse(stress_bulk_max_v, vbulk)
let vds = across(release, vss_pin)
let vgs = worse(across(on, vss_pin), across(on, release))
let vbulk = worse(across(vsub_pin, on), worse(across(vsub_pin, release), across(vsub_pin, vss_pin)))
echo "stress xmn4 $&vds $&vgs $&vbulk"
let stress_vds_max_v = worse(stress_vds_max_v, vds)
let stress_vgs_max_v = worse(stress_vgs_max_v, vgs)
let stress_bulk_max_v = worse(stress_bulk_max_v, vbulk)
let vds = across(release, vdd_pin)
let vgs = worse(across(on, vdd_pin), across(on, release))
let vbulk = worse(across(vdd_pin, on), worse(across(vdd_pin, release), across(vdd_pin, vdd_pin)))
echo "stress xmp4 $&vds $&vgs $&vbulk"
let stress_vds_max_v = worse(stress_vds_max_v, vds)
let stress_vgs_max_v = worse(stress_vgs_max_v, vgs)
let stress_bulk_max_v = worse(stress_bulk_max_v, vbulk)
let vds = across(b, a)
let vgs = worse(across(gate, a), across(gate, b))
let vbulk = worse(across(vsub_pin, gate), worse(across(vsub_pin, b), across(vsub_pin, a)))
echo "stress xmn $&vds $&vgs $&vbulk"
let stress_vds_max_v = worse(stress_vds_max_v, vds)
let stress_vgs_max_v = worse(stress_vgs_max_v, vgs)
let stress_bulk_max_v = worse(stress_bulk_max_v, vbulk)
let vds = across(b, a)
let vgs = worse(across(off, a), across(off, b))
let vbulk = worse(across(vdd_pin, off), worse(across(vdd_pin, b), across(vdd_pin, a)))
echo "stress xmp $&vds $&vgs $&vbulk"
let stress_vds_max_v = worse(stress_vds_max_v, vds)
let stress_vgs_max_v = worse(stress_vgs_max_v, vgs)
let stress_bulk_max_v = worse(stress_bulk_max_v, vbulk)
let vds = across(boot_top, vdd_pin)
let vgs = worse(across(gate, vdd_pin), across(gate, boot_top))
let vbulk = worse(across(boot_top, gate), worse(across(boot_top, boot_top), across(boot_top, vdd_pin)))
echo "stress xmcharge $&vds $&vgs $&vbulk"
let stress_vds_max_v = worse(stress_vds_max_v, vds)
let stress_vgs_max_v = worse(stress_vgs_max_v, vgs)
let stress_bulk_max_v = worse(stress_bulk_max_v, vbulk)
let vds = across(boot_bot, vss_pin)
let vgs = worse(across(release, vss_pin), across(release, boot_bot))
let vbulk = worse(across(vsub_pin, release), worse(across(vsub_pin, boot_bot), across(vsub_pin, vss_pin)))
echo "stress xmreset $&vds $&vgs $&vbulk"
let stress_vds_max_v = worse(stress_vds_max_v, vds)
let stress_vgs_max_v = worse(stress_vgs_max_v, vgs)
let stress_bulk_max_v = worse(stress_bulk_max_v, vbulk)
let vds = across(boot_bot, a)
let vgs = worse(across(gate, a), across(gate, boot_bot))
let vbulk = worse(across(vsub_pin, gate), worse(across(vsub_pin, boot_bot), across(vsub_pin, a)))
echo "stress xmfollow $&vds $&vgs $&vbulk"
let stress_vds_max_v = worse(stress_vds_max_v, vds)
let stress_vgs_max_v = worse(stress_vgs_max_v, vgs)
let stress_bulk_max_v = worse(stress_bulk_max_v, vbulk)
let vds = across(gate, boot_top)
let vgs = worse(across(pass_gate, boot_top), across(pass_gate, gate))
let vbulk = worse(across(boot_top, pass_gate), worse(across(boot_top, gate), across(boot_top, boot_top)))
echo "stress xmboost $&vds $&vgs $&vbulk"
let stress_vds_max_v = worse(stress_vds_max_v, vds)
let stress_vgs_max_v = worse(stress_vgs_max_v, vgs)
let stress_bulk_max_v = worse(stress_bulk_max_v, vbulk)
let vds = across(pass_gate, boot_bot)
let vgs = worse(across(on, boot_bot), across(on, pass_gate))
let vbulk = worse(across(vsub_pin, on), worse(across(vsub_pin, pass_gate), across(vsub_pin, boot_bot)))
echo "stress xmstart $&vds $&vgs $&vbulk"
let stress_vds_max_v = worse(stress_vds_max_v, vds)
let stress_vgs_max_v = worse(stress_vgs_max_v, vgs)
let stress_bulk_max_v = worse(stress_bulk_max_v, vbulk)
let vds = across(pass_gate, boot_bot)
let vgs = worse(across(gate, boot_bot), across(gate, pass_gate))
let vbulk = worse(across(vsub_pin, gate), worse(across(vsub_pin, pass_gate), across(vsub_pin, boot_bot)))
echo "stress xmtrack $&vds $&vgs $&vbulk"
let stress_vds_max_v = worse(stress_vds_max_v, vds)
let stress_vgs_max_v = worse(stress_vgs_max_v, vgs)
let stress_bulk_max_v = worse(stress_bulk_max_v, vbulk)
let vds = across(pass_gate, vdd_pin)
let vgs = worse(across(on, vdd_pin), across(on, pass_gate))
let vbulk = worse(across(vdd_pin, on), worse(across(vdd_pin, pass_gate), across(vdd_pin, vdd_pin)))
echo "stress xmhold $&vds $&vgs $&vbulk"
let stress_vds_max_v = worse(stress_vds_max_v, vds)
let stress_vgs_max_v = worse(stress_vgs_max_v, vgs)
let stress_bulk_max_v = worse(stress_bulk_max_v, vbulk)
let vds = across(gate, casc)
let vgs = worse(across(vdd_pin, casc), across(vdd_pin, gate))
let vbulk = worse(across(vsub_pin, vdd_pin), worse(across(vsub_pin, gate), across(vsub_pin, casc)))
echo "stress xmcasc $&vds $&vgs $&vbulk"
let stress_vds_max_v = worse(stress_vds_max_v, vds)
let stress_vgs_max_v = worse(stress_vgs_max_v, vgs)
let stress_bulk_max_v = worse(stress_bulk_max_v, vbulk)
let vds = across(casc, vss_pin)
let vgs = worse(across(off, vss_pin), across(off, casc))
let vbulk = worse(across(vsub_pin, off), worse(across(vsub_pin, casc), across(vsub_pin, vss_pin)))
echo "stress xmoff $&vds $&vgs $&vbulk"
let stress_vds_max_v = worse(stress_vds_max_v, vds)
let stress_vgs_max_v = worse(stress_vgs_max_v, vgs)
let stress_bulk_max_v = worse(stress_bulk_max_v, vbulk)
let vcap = across(boot_top, boot_bot)
echo "stress xcb $&vcap"
print stress_vds_max_v stress_vgs_max_v stress_bulk_max_v vcap
.endc

.end
