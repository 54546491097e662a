* KIRS model: bit weights of both arrays by .ac, vref as the source
.param vcm=0.65

* supplies, substrate and a still aggressor
vsa supply_a 0 {vdd}
vsd supply_d 0 {vddd}
xnet supply_a supply_d bclk vdda vssa vddd vssd vsub kirs_substrate
vclk bclk 0 0

* reference through its pin, the only AC source
vref_src vref_pin 0 dc {vref} ac 1
rref vref_pin vref 5

* inputs at the common mode behind the open switches
vinp vinp_src 0 {vcm}
vinn vinn_src 0 {vcm}
rinp vinp_src vinp 100
rinn vinn_src vinn 100

* Array lines, all high, so only the reference dummy sits at vref. A half joins it while its line is low.
vpa9 pa9 0 {vdd}
vpa8 pa8 0 {vdd}
vpa7 pa7 0 {vdd}
vpa6 pa6 0 {vdd}
vpa5 pa5 0 {vdd}
vpa4 pa4 0 {vdd}
vpa3 pa3 0 {vdd}
vpa2 pa2 0 {vdd}
vpa1 pa1 0 {vdd}
vpb9 pb9 0 {vdd}
vpb8 pb8 0 {vdd}
vpb7 pb7 0 {vdd}
vpb6 pb6 0 {vdd}
vpb5 pb5 0 {vdd}
vpb4 pb4 0 {vdd}
vpb3 pb3 0 {vdd}
vpb2 pb2 0 {vdd}
vpb1 pb1 0 {vdd}
vna9 na9 0 {vdd}
vna8 na8 0 {vdd}
vna7 na7 0 {vdd}
vna6 na6 0 {vdd}
vna5 na5 0 {vdd}
vna4 na4 0 {vdd}
vna3 na3 0 {vdd}
vna2 na2 0 {vdd}
vna1 na1 0 {vdd}
vnb9 nb9 0 {vdd}
vnb8 nb8 0 {vdd}
vnb7 nb7 0 {vdd}
vnb6 nb6 0 {vdd}
vnb5 nb5 0 {vdd}
vnb4 nb4 0 {vdd}
vnb3 nb3 0 {vdd}
vnb2 nb2 0 {vdd}
vnb1 nb1 0 {vdd}

* converter with the switches open and the comparator clock stopped
vsample sample 0 0
vcomp_en comp_en 0 0
vpd pd 0 0
xadc vinp vinn vref vdda vssa vsub bclk pd pd sample comp_en
+ pa9 pa8 pa7 pa6 pa5 pa4 pa3 pa2 pa1
+ pb9 pb8 pb7 pb6 pb5 pb4 pb3 pb2 pb1
+ na9 na8 na7 na6 na5 na4 na3 na2 na1
+ nb9 nb8 nb7 nb6 nb5 nb4 nb3 nb2 nb1
+ comp kirs_adc

* The open switches leave the top plates to their leakage, near 0.5 V, where the preamplifier's
* input capacitance is not that of a conversion. 10 Mohm to the common mode holds them at 0.65 V and
* is 145 times the array's reactance at the 10 MHz of the analysis. The drivers' time constants are
* below 0.2 ns, so 10 MHz still reads the capacitor ratio.
vkeep keep 0 {vcm}
rkeep_p xadc.top_p keep 10meg
rkeep_n xadc.top_n keep 10meg

* one unit capacitor on its own, for the absolute scale of the kT/C noise
vunit unit 0 dc 0 ac 1
xunit unit 0 cap_cmim w=1.15u l=1.15u

* Each analysis needs a new operating point, and the plain Newton solve of it never converges, so it
* goes to gmin stepping at once.
.options klu noopiter

.control
save xadc.top_p xadc.top_n i(vunit) supply_a
op
let high = v(supply_a)
set high = "$&high"
ac lin 1 10meg 10meg
let transfer_p = real(v(xadc.top_p))
let transfer_n = real(v(xadc.top_n))
let unit_c = abs(imag(i(vunit))) / (2 * pi * 10meg)
echo "weight none $&transfer_p $&transfer_n $&unit_c"

* one half of one bit at a time, on both sides at once
foreach half a b
  foreach bit 1 2 3 4 5 6 7 8 9
    alter vp$half$bit = 0
    alter vn$half$bit = 0
    ac lin 1 10meg 10meg
    let transfer_p = real(v(xadc.top_p))
    let transfer_n = real(v(xadc.top_n))
    echo "weight $half $bit $&transfer_p $&transfer_n"
    alter vp$half$bit = $high
    alter vn$half$bit = $high
  end
end
.endc
