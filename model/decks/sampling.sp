* KIRS model: sampling error of single tracking phases near Nyquist

* lag is the logic's clock-to-output, as in the bridge of the convert testbench
.param tbit={200n/12} vcm=0.65 lag=1.37n pi=3.14159265358979
.param fin={5meg*8191/16384} amp=0.71301 phase=0
.param tsample={2n + 1.5*tbit + lag}
.param previous={amp*sin(phase - 2*pi*fin*200n)}

* supplies, substrate and aggressor
vsa supply_a 0 {vdd}
vsd supply_d 0 {vddd}
xnet supply_a supply_d clk vdda vssa vddd vssd vsub kirs_substrate

* bit clock from 2 ns, also the aggressor clock
vclk clk_src 0 pulse(0 {vdd} 2n 100p 100p {tbit/2 - 100p} {tbit})
rclk clk_src clk 50

* one tracking phase, from the rising edge of cycle 0 to the falling edge of cycle 1, as the logic drives it
vsample sample_src 0 pulse(0 {vdd} {2n + lag} 100p 100p {1.5*tbit - 100p} 1)
rsample sample_src sample 50

* reference
vref_src vref_pin 0 {vref}
rref vref_pin vref 5

* The tone reaches the given phase at the sampling instant.
vinp_src inp_src 0 sin({vcm} {amp/2} {fin} 0 0 {(phase - 2*pi*fin*tsample)*180/pi})
vinn_src inn_src 0 sin({vcm} {amp/2} {fin} 0 0 {(phase - 2*pi*fin*tsample)*180/pi + 180})
rinp inp_src vinp 100
rinn inn_src vinn 100

* converter in its sampling state, comparator clock stopped
vpd pd 0 0
xadc vinp vinn vref vdda vssa vsub clk pd pd sample vssa
+ vssa vssa vssa vssa vssa vssa vssa vssa vssa vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ vssa vssa vssa vssa vssa vssa vssa vssa vssa vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ comp kirs_adc

* The top plates start from the sample that the previous conversion held, 200 ns earlier.
.ic v(xadc.top_p)={vcm + previous/2} v(xadc.top_n)={vcm - previous/2}

* The run ends just after the read, before the clock's next edge at 35.33 ns. Keep the 100 ps step and
* the plain Newton start of the operating point: either change moves some held samples by up to 9 uV,
* and the INL by up to 0.003 LSB.
.control
save xadc.top_p xadc.top_n
tran 100p 35.25n
let held = v(xadc.top_p) - v(xadc.top_n)
meas tran held_diff find held at=35.2n
echo "held $phase_value $&held_diff"
.endc
