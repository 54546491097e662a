KIRS sampler testbench: switches, arrays and a near-Nyquist tone
.include substrate.sp
.include ../spice/kirs_comparator.sp

* conversion timing, 12 bit-clock cycles of 16.667 ns at 5 MS/s
.param tbit={200n/12}
.param tconv=200n
.param tstart={1n + 3*tbit}
.param fin={5meg*15/32}
.param amp=0.3565
.param vcm=0.65

* supplies, substrate and aggressor
vsa supply_a 0 {vdd}
vsd supply_d 0 {vddd}
xnet supply_a supply_d clk vdda vssa vddd vssd vsub kirs_substrate

* bit clock, also the aggressor clock
vclk clk_src 0 pulse(0 {vdd} 1n 100p 100p {tbit/2 - 100p} {tbit})
rclk clk_src clk 50

* Sample runs once from 1 ns with the input at -0.713 V, so the first
* conversion starts from a full-scale step. The two sources add.
vsample_pre sample_pre 0 pulse(0 {vdd} 1n 100p 100p {1.5*tbit - 100p} 1)
vsample sample_src sample_pre pulse(0 {vdd} {tstart} 100p 100p {1.5*tbit - 100p} {tconv})
rsample sample_src sample_in 50
xbuf_sample sample sample_in vdda vssa sg13g2_buf_1

* reference
vref vref_src 0 {vref}
rref vref_src vref 5

* Input: -0.713 V until the first tracking phase, +0.713 V through the
* first conversion, then the tone (15 cycles in 32 conversions)
vstep_p step_p 0 pwl(0 {-amp} {tstart} {-amp} {tstart + 100p} {amp} {tstart + tconv} {amp} {tstart + tconv + 100p} 0)
vtone_p inp_src step_p sin({vcm} {amp} {fin} {tstart + tconv} 0 0)
rsrc_p inp_src vinp 100
vstep_n step_n 0 pwl(0 {amp} {tstart} {amp} {tstart + 100p} {-amp} {tstart + tconv} {-amp} {tstart + tconv + 100p} 0)
vtone_n inn_src step_n sin({vcm} {amp} {fin} {tstart + tconv} 0 180)
rsrc_n inn_src vinn 100

* switches
xsw_p vinp top_p vinn sample vdda vssa vsub kirs_tgate
xsw_n vinn top_n vinp sample vdda vssa vsub kirs_tgate

* array controls held in the sampling state, through interface buffers
xbuf_pa9 pa9 vssa vdda vssa sg13g2_buf_1
xbuf_pa8 pa8 vssa vdda vssa sg13g2_buf_1
xbuf_pa7 pa7 vssa vdda vssa sg13g2_buf_1
xbuf_pa6 pa6 vssa vdda vssa sg13g2_buf_1
xbuf_pa5 pa5 vssa vdda vssa sg13g2_buf_1
xbuf_pa4 pa4 vssa vdda vssa sg13g2_buf_1
xbuf_pa3 pa3 vssa vdda vssa sg13g2_buf_1
xbuf_pa2 pa2 vssa vdda vssa sg13g2_buf_1
xbuf_pa1 pa1 vssa vdda vssa sg13g2_buf_1
xbuf_pb9 pb9 vdda vdda vssa sg13g2_buf_1
xbuf_pb8 pb8 vdda vdda vssa sg13g2_buf_1
xbuf_pb7 pb7 vdda vdda vssa sg13g2_buf_1
xbuf_pb6 pb6 vdda vdda vssa sg13g2_buf_1
xbuf_pb5 pb5 vdda vdda vssa sg13g2_buf_1
xbuf_pb4 pb4 vdda vdda vssa sg13g2_buf_1
xbuf_pb3 pb3 vdda vdda vssa sg13g2_buf_1
xbuf_pb2 pb2 vdda vdda vssa sg13g2_buf_1
xbuf_pb1 pb1 vdda vdda vssa sg13g2_buf_1
xbuf_na9 na9 vssa vdda vssa sg13g2_buf_1
xbuf_na8 na8 vssa vdda vssa sg13g2_buf_1
xbuf_na7 na7 vssa vdda vssa sg13g2_buf_1
xbuf_na6 na6 vssa vdda vssa sg13g2_buf_1
xbuf_na5 na5 vssa vdda vssa sg13g2_buf_1
xbuf_na4 na4 vssa vdda vssa sg13g2_buf_1
xbuf_na3 na3 vssa vdda vssa sg13g2_buf_1
xbuf_na2 na2 vssa vdda vssa sg13g2_buf_1
xbuf_na1 na1 vssa vdda vssa sg13g2_buf_1
xbuf_nb9 nb9 vdda vdda vssa sg13g2_buf_1
xbuf_nb8 nb8 vdda vdda vssa sg13g2_buf_1
xbuf_nb7 nb7 vdda vdda vssa sg13g2_buf_1
xbuf_nb6 nb6 vdda vdda vssa sg13g2_buf_1
xbuf_nb5 nb5 vdda vdda vssa sg13g2_buf_1
xbuf_nb4 nb4 vdda vdda vssa sg13g2_buf_1
xbuf_nb3 nb3 vdda vdda vssa sg13g2_buf_1
xbuf_nb2 nb2 vdda vdda vssa sg13g2_buf_1
xbuf_nb1 nb1 vdda vdda vssa sg13g2_buf_1

* arrays
xdac_p top_p pa9 pa8 pa7 pa6 pa5 pa4 pa3 pa2 pa1 pb9 pb8 pb7 pb6 pb5 pb4 pb3 pb2 pb1 vref vdda vssa vsub kirs_cdac
xdac_n top_n na9 na8 na7 na6 na5 na4 na3 na2 na1 nb9 nb8 nb7 nb6 nb5 nb4 nb3 nb2 nb1 vref vdda vssa vsub kirs_cdac

* comparator input stage on both top plates, with its bias
xbias pd nbias vdda vssa vsub kirs_bias
xcomp top_p top_n vssa nbias pd comp compb vdda vssa vsub kirs_comparator
vpd pd 0 0

* The top plates float at the operating point while the switches are open,
* and ngspice finds none without a start value.
.ic v(top_p)={vcm} v(top_n)={vcm}

.control
save v(top_p) v(top_n) v(inp_src) v(inn_src) v(vsub)
let run_end = 0
tran 1n 6640n
let run_end = time[length(time) - 1]
if run_end lt 6639n
  echo "sampler: the tone run stopped at $&run_end s"
  quit 1
end
let top_diff = v(top_p) - v(top_n)
let source_diff = v(inp_src) - v(inn_src)

* held samples: just before the first and the last comparator clock
* edge of each conversion, with the input still moving. The times repeat
* tstart, tconv and tbit, which .control cannot read.
echo "held_plan 32 15"
let conversion = 0
while conversion < 33
  let tfirst = 51n + conversion * 200n + 2 * 200n / 12 - 100p
  let tlast = 51n + conversion * 200n + 11 * 200n / 12 - 100p
  let read_first = 1e3
  let read_last = 1e3
  meas tran read_first find top_diff at=$&tfirst
  meas tran read_last find top_diff at=$&tlast
  echo "held_sample $&conversion $&read_first $&read_last"
  let conversion = conversion + 1
end

* settling after the full-scale step, at the end of the first tracking phase
meas tran track_held find top_diff at=75.9n
meas tran track_source find source_diff at=75.9n
let track_error = track_held - track_source
echo "track_end $&track_held $&track_source $&track_error"

meas tran vsub_pp pp v(vsub) from=10n to=6640n
let vsub_bounce_mv = vsub_pp * 1000
print vsub_bounce_mv
destroy all

* Device stress at full scale. The first step is raised to 0.4 V a side, so
* each switch turns off once at 0.25 V and once at 1.05 V, where the
* bootstrapped gate is highest.
alterparam amp=0.4
reset
save vinp vinn top_p top_n sample vdda vssa
save xsw_p.ctl_n xsw_p.on xsw_p.off xsw_p.release xsw_p.gate xsw_p.boot_top xsw_p.boot_bot xsw_p.pass_gate xsw_p.casc
save xsw_n.ctl_n xsw_n.on xsw_n.off xsw_n.release xsw_n.gate xsw_n.boot_top xsw_n.boot_bot xsw_n.pass_gate xsw_n.casc
let run_end = 0
tran 1n 300n
let run_end = time[length(time) - 1]
if run_end lt 299.9n
  echo "sampler: the full-scale run stopped at $&run_end s"
  quit 1
end

* largest drain-source and gate-source voltage of any switch device
define worse(x, y) (x gt y) * x + (x le y) * y
define across(x, y) vecmax(abs(x - y))
let switch_vds_max_v = 0
let switch_vgs_max_v = 0
foreach side p n
  let a = v(vin{$side})
  let b = v(top_{$side})
  let vdd_pin = v(vdda)
  let vss_pin = v(vssa)
  let ctl = v(sample)
  let ctl_n = v(xsw_{$side}.ctl_n)
  let on = v(xsw_{$side}.on)
  let off = v(xsw_{$side}.off)
  let release = v(xsw_{$side}.release)
  let gate = v(xsw_{$side}.gate)
  let boot_top = v(xsw_{$side}.boot_top)
  let boot_bot = v(xsw_{$side}.boot_bot)
  let pass_gate = v(xsw_{$side}.pass_gate)
  let casc = v(xsw_{$side}.casc)

  * drain and source, then the gate against both
  let vds = across(ctl_n, vss_pin)
  let vgs = worse(across(ctl, vss_pin), across(ctl, ctl_n))
  echo "switch_stress {$side} xmn1 $&vds $&vgs"
  let switch_vds_max_v = worse(switch_vds_max_v, vds)
  let switch_vgs_max_v = worse(switch_vgs_max_v, vgs)
  let vds = across(ctl_n, vdd_pin)
  let vgs = worse(across(ctl, vdd_pin), across(ctl, ctl_n))
  echo "switch_stress {$side} xmp1 $&vds $&vgs"
  let switch_vds_max_v = worse(switch_vds_max_v, vds)
  let switch_vgs_max_v = worse(switch_vgs_max_v, vgs)
  let vds = across(on, vss_pin)
  let vgs = worse(across(ctl_n, vss_pin), across(ctl_n, on))
  echo "switch_stress {$side} xmn2 $&vds $&vgs"
  let switch_vds_max_v = worse(switch_vds_max_v, vds)
  let switch_vgs_max_v = worse(switch_vgs_max_v, vgs)
  let vds = across(on, vdd_pin)
  let vgs = worse(across(ctl_n, vdd_pin), across(ctl_n, on))
  echo "switch_stress {$side} xmp2 $&vds $&vgs"
  let switch_vds_max_v = worse(switch_vds_max_v, vds)
  let switch_vgs_max_v = worse(switch_vgs_max_v, vgs)
  let vds = across(off, vss_pin)
  let vgs = worse(across(on, vss_pin), across(on, off))
  echo "switch_stress {$side} xmn3 $&vds $&vgs"
  let switch_vds_max_v = worse(switch_vds_max_v, vds)
  let switch_vgs_max_v = worse(switch_vgs_max_v, vgs)
  let vds = across(off, vdd_pin)
  let vgs = worse(across(on, vdd_pin), across(on, off))
  echo "switch_stress {$side} xmp3 $&vds $&vgs"
  let switch_vds_max_v = worse(switch_vds_max_v, vds)
  let switch_vgs_max_v = worse(switch_vgs_max_v, vgs)
  let vds = across(release, vss_pin)
  let vgs = worse(across(on, vss_pin), across(on, release))
  echo "switch_stress {$side} xmn4 $&vds $&vgs"
  let switch_vds_max_v = worse(switch_vds_max_v, vds)
  let switch_vgs_max_v = worse(switch_vgs_max_v, vgs)
  let vds = across(release, vdd_pin)
  let vgs = worse(across(on, vdd_pin), across(on, release))
  echo "switch_stress {$side} xmp4 $&vds $&vgs"
  let switch_vds_max_v = worse(switch_vds_max_v, vds)
  let switch_vgs_max_v = worse(switch_vgs_max_v, vgs)
  let vds = across(b, a)
  let vgs = worse(across(gate, a), across(gate, b))
  echo "switch_stress {$side} xmn $&vds $&vgs"
  let switch_vds_max_v = worse(switch_vds_max_v, vds)
  let switch_vgs_max_v = worse(switch_vgs_max_v, vgs)
  let vds = across(b, a)
  let vgs = worse(across(off, a), across(off, b))
  echo "switch_stress {$side} xmp $&vds $&vgs"
  let switch_vds_max_v = worse(switch_vds_max_v, vds)
  let switch_vgs_max_v = worse(switch_vgs_max_v, vgs)
  let vds = across(boot_top, vdd_pin)
  let vgs = worse(across(gate, vdd_pin), across(gate, boot_top))
  echo "switch_stress {$side} xmcharge $&vds $&vgs"
  let switch_vds_max_v = worse(switch_vds_max_v, vds)
  let switch_vgs_max_v = worse(switch_vgs_max_v, vgs)
  let vds = across(boot_bot, vss_pin)
  let vgs = worse(across(release, vss_pin), across(release, boot_bot))
  echo "switch_stress {$side} xmreset $&vds $&vgs"
  let switch_vds_max_v = worse(switch_vds_max_v, vds)
  let switch_vgs_max_v = worse(switch_vgs_max_v, vgs)
  let vds = across(boot_bot, a)
  let vgs = worse(across(gate, a), across(gate, boot_bot))
  echo "switch_stress {$side} xmfollow $&vds $&vgs"
  let switch_vds_max_v = worse(switch_vds_max_v, vds)
  let switch_vgs_max_v = worse(switch_vgs_max_v, vgs)
  let vds = across(gate, boot_top)
  let vgs = worse(across(pass_gate, boot_top), across(pass_gate, gate))
  echo "switch_stress {$side} xmboost $&vds $&vgs"
  let switch_vds_max_v = worse(switch_vds_max_v, vds)
  let switch_vgs_max_v = worse(switch_vgs_max_v, vgs)
  let vds = across(pass_gate, boot_bot)
  let vgs = worse(across(on, boot_bot), across(on, pass_gate))
  echo "switch_stress {$side} xmstart $&vds $&vgs"
  let switch_vds_max_v = worse(switch_vds_max_v, vds)
  let switch_vgs_max_v = worse(switch_vgs_max_v, vgs)
  let vds = across(pass_gate, boot_bot)
  let vgs = worse(across(gate, boot_bot), across(gate, pass_gate))
  echo "switch_stress {$side} xmtrack $&vds $&vgs"
  let switch_vds_max_v = worse(switch_vds_max_v, vds)
  let switch_vgs_max_v = worse(switch_vgs_max_v, vgs)
  let vds = across(pass_gate, vdd_pin)
  let vgs = worse(across(on, vdd_pin), across(on, pass_gate))
  echo "switch_stress {$side} xmhold $&vds $&vgs"
  let switch_vds_max_v = worse(switch_vds_max_v, vds)
  let switch_vgs_max_v = worse(switch_vgs_max_v, vgs)
  let vds = across(gate, casc)
  let vgs = worse(across(vdd_pin, casc), across(vdd_pin, gate))
  echo "switch_stress {$side} xmcasc $&vds $&vgs"
  let switch_vds_max_v = worse(switch_vds_max_v, vds)
  let switch_vgs_max_v = worse(switch_vgs_max_v, vgs)
  let vds = across(casc, vss_pin)
  let vgs = worse(across(off, vss_pin), across(off, casc))
  echo "switch_stress {$side} xmoff $&vds $&vgs"
  let switch_vds_max_v = worse(switch_vds_max_v, vds)
  let switch_vgs_max_v = worse(switch_vgs_max_v, vgs)
end
echo "switch_vds_max_v = $&switch_vds_max_v"
echo "switch_vgs_max_v = $&switch_vgs_max_v"
.endc

.end
