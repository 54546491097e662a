# KIRS datasheet

KIRS is a 10-bit, 5 MS/s fully differential SAR analog-to-digital converter for IHP SG13G2, built from 1.2 V sg13_lv
devices. It is made for sensor channels that sit beside a busy processor and radio: its comparator keeps its decisions
while logic on the same die switches on the same clock edge, and it sleeps between bursts at under a microampere.
The IP has three parts: the analog core kirs_adc (spice/kirs_adc.sp, with its comparator drawn in
layout/kirs_comparator.py), its conversion control kirs_sar (rtl/kirs_sar.sv), which is synthesised with the rest of
the digital logic, and kirs_logic_supply (spice/kirs_logic_supply.sp), the switch that takes kirs_sar's supply away in
power-down.

A conversion takes 12 cycles of a 60 MHz bit clock. The inputs are tracked for 25 ns onto two 1024-unit cap_cmim
arrays of about 2.3 pF, and ten decisions follow, MSB first. The arrays are split in halves, so every decision moves
one top plate down and the other up, and the comparator input stays at the 0.65 V input common mode. The code is
offset binary, with 512 just above zero.

## Pins

The pins of the IP as an integrator wires it. kirs_sar drives the control inputs of kirs_adc (sample, comp_en and the
36 DAC lines) and reads comp, and these nets stay inside the IP.

| Pin | Part | Direction | Function |
|---|---|---|---|
| vinp, vinn | kirs_adc | analog in | Differential input, common mode 0.65 V, full scale plus and minus 0.8 V differential |
| vref | kirs_adc | analog in | 0.8 V reference for the DAC drivers, about 15 uA on average |
| vdd, vss | kirs_adc | supply | Analog supply, 1.08 to 1.32 V, and its ground |
| vsub | kirs_adc | bias | Substrate tie of the guard rings, to the analog ground at one point |
| vddd | kirs_logic_supply | supply | Digital supply, the same level as vdd. kirs_sar runs from it through the header |
| clk | both | in | 60 MHz bit clock, 50 % duty cycle. It may stop while pd is high |
| pd | both | in | Power-down, high to sleep. Takes effect at once, with or without the clock |
| rst_n | kirs_sar | in | Asynchronous reset, active low |
| data[9:0] | kirs_sar | out | Code of the last conversion, offset binary. Held low in power-down, and 0 after every release until the first conversion ends |
| valid | kirs_sar | out | High for one clock cycle when data is new. Low in power-down |
| ready | kirs_sar | out | High once the wake-up hold after reset or power-down has ended. Low in power-down |

kirs_sar's registers change on the falling edge of clk. data and valid change on the falling edge of cycle 11, so a
system that samples them on a rising edge sees them half a cycle later.

## Timing

One conversion, with the cycle number of each rising edge of clk:

```
cycle      0     1     2     3     4          10    11    0
clk      _/‾\_/‾\_/‾\_/‾\_/‾\_/ ... \_/‾\_/‾\_/‾\_
sample   _/‾‾‾‾‾‾‾‾\__________________________________/‾‾
comp_en  ___________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_____
decision             d1    d2    d3         d9    d10
DAC bit                  9     8     7           1
valid    __________________________________________/‾‾‾‾\
data     ==========================================X new ==
```

| Event | Time |
|---|---|
| Tracking, sample high | rising edge of cycle 0 to falling edge of cycle 1, 25 ns |
| Decision j (1 to 10) | comparator clocked on the rising edge of cycle j + 1, read on its falling edge |
| DAC bit 10 - j moves | from the falling edge after decision j, within 1.5 ns (flow constraint, 1.372 ns at slow_cold on transistors), then settles before the next decision at typical and fast_hot. At slow_cold the b halves of bits 3 and 4, which narrow PMOS pull up to vref, are still settling when the next decision is taken |
| data, valid | falling edge of cycle 11, valid high for one cycle |
| Latency | 11.5 clock cycles from the end of tracking to valid |

Power-down and wake-up:

```
pd       ___/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\______________________________________________
clk      _/‾\_/‾\_/‾\_   (may stop)   _/‾\_/‾\_/‾\_ ... _/‾\_/‾\_/‾\_/‾\_/‾\_
sample   ___/‾\_ cleared at once ___________________________________/‾‾‾‾‾‾
ready    ‾‾‾\_________________________________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾
                                      |<--- 64 cycles, 1.07 us --->| first conversion
```

While pd is high the bias, the preamplifier tail and the comparator clock are off, and kirs_sar's supply is switched
off behind its header. The lines from kirs_sar into kirs_adc are held at their sampling state by isolation cells, and
data, valid and ready are held low, so nothing floats into the rest of the chip. Nothing is retained: pd clears the
conversion and the code at once, even with the clock stopped in the same cycle, and data reads 0 after the release
until the first conversion ends. A system that needs the last code must read it before it asserts pd. After pd falls,
the header closes and kirs_sar's pd stays high until its supply is up and its clear has settled (4.7 to 10.0 ns), so it
wakes into its cleared state.
The release then passes a two-stage synchroniser, and conversions are held for 64 cycles of clk in all (1.07 us at
60 MHz) while the bias settles. ready then rises, and the first conversion is correct at every corner. rst_n low has
the same effect on kirs_sar.

At power-up, pd must be high or rst_n low while vddd ramps up. kirs_logic_supply's release detector compares vddl
with vddd, so on a slow ramp with pd low both rise together and it lets kirs_sar's pd go early. On a 10 us ramp at
slow_cold kirs_sar's pd peaks at 0.71 V and falls again with vddl at 0.45 V (0.22 V at fast_hot), below the
threshold of its flops' clear, so kirs_sar would start in an unknown state. With pd high through the ramp the header stays open
and kirs_sar wakes through its clear at the release, and with rst_n low it is cleared when rst_n rises.

## Electrical characteristics

Every figure below comes from one of three runs, named in the last column:

- CI: one whole `.ci/run` on a clean clone of commit 0387e34, 2026-12-26, 8 cores. Typical is tt, 1.2 V, 27 C,
  slow_cold is ss, 1.08 V, -20 C, and fast_hot is ff, 1.32 V, 85 C, with the resistor and capacitor corners to match.
  Mismatch figures use five fixed seeds at each corner (thirty at typical for the offset). The power testbench at
  slow_cold is its run of signoff/kirs_power.toml.
- offset-200: `make offset-200`, 200 mismatch samples at typical, 2026-12-25.
- flow: the flow bench of the same CI run, kirs_sar through the stock OpenROAD flow at the kit's slow and fast
  libraries.

The netlist is named beside the run. "Extracted" means every drawn analog leaf (comparator core, array, switch and
bias) extracted with capacitance only. "Routed logic" means kirs_sar as the
flow's routed netlist of kit cells with each net's extracted capacitance, at transistor level, on its switched supply.
The currents come from the power testbench, which runs the whole IP that way, and the figures of convert, which runs
kirs_sar as RTL, are given only for the reference. "Model" means model/kirs_model.py on
block runs of those same netlists at that corner and seed. Min and max are taken over the three corners and, where
the row says so, the mismatch samples. Typ is typical without mismatch.

| Parameter | Conditions | Min | Typ | Max | Unit | Run, netlist |
|---|---|---|---|---|---|---|
| Resolution | | | 10 | | bit | design |
| Conversion rate | clk at 60 MHz, 12 cycles | | 5 | | MS/s | design |
| Full scale | differential | | plus and minus 0.8 | | V | design |
| Input common mode | | | 0.65 | | V | design |
| Supply vdd | | 1.08 | 1.2 | 1.32 | V | specification |
| Reference vref | | | 0.8 | | V | specification |
| Temperature | | -20 | | 85 | C | specification |
| SNDR | 2.4997 MHz tone, -1 dBFS of 0.8 V, 3 corners without mismatch and with 5 mismatch samples each | 59.11 | 59.50 | 59.66 | dB | CI, model |
| SNDR | as above without mismatch, -0.5 dBFS | 59.84 | 59.90 | 60.12 | dB | CI, model |
| ENOB | from the SNDR at -1 dBFS | 9.53 | 9.59 | 9.62 | bit | CI, model |
| DNL | codes 1 to 1022 from the settled weights, mismatch samples |  | 0.053 | 0.190 | LSB | CI, model |
| INL | end points, code density of a slow sine with sampling error, mismatch samples |  | 0.193 | 0.313 | LSB | CI, model |
| Reach | largest input that lands inside the codes, mismatch samples | 774.5 | 780.7 | 782.0 | mV | CI, model |
| Gain error | fitted gain against 1/1.5625 mV, codes larger | 2.52 | 3.16 | 3.92 | % | CI, extracted |
| Converter offset | fitted line, no mismatch | -0.06 | 0.05 | 0.05 | LSB | CI, extracted |
| Comparator offset | sigma, 30 samples at typical | | 2.53 | | mV | CI, extracted |
| Comparator offset | sigma, 200 samples at typical, before the wiring was balanced | | 3.26 | | mV | offset-200, extracted |
| Comparator input noise | estimate from .noise | 0.259 | 0.278 | 0.304 | mV rms | CI, extracted |
| Decision delay | 1 mV beyond the trip point, worse polarity | 0.598 | 0.790 | 1.373 | ns | CI, extracted |
| Decision error rate | share of a million decisions, noise included | 0.013 | 0.014 | 0.016 |  | CI, model |
| Code error rate | share of 100 000 conversions more than one code from the noise-free code |  | 0 | 0 |  | CI, model |
| Metastability rate | upper bound, decisions unresolved at the falling edge, mismatch samples | | 2e-61 | 5e-18 | | CI, model |
| Sampling distortion | THD of held samples, 2.34 MHz, -1 dBFS | -75.3 | -75.2 | -74.7 | dB | CI, extracted |
| Wrong codes | 15 levels of convert and 3 of power, 3 corners |  | 0 | 0 | codes | CI, extracted |
| Supply current, converting | whole IP: vdd and kirs_sar's vddd, mean over three conversions, reference excluded | 90.4 | 115.8 | 156.1 | uA | CI power, extracted, routed logic |
| of which analog core | vdd | 41.9 | 61.0 | 89.6 | uA | CI power |
| of which logic | vddd through kirs_logic_supply | 48.5 | 54.8 | 66.4 | uA | CI power, routed logic |
| Reference current | vref, mean over the fifteen conversions of convert | 14.6 | 15.3 | 16.0 | uA | CI convert, extracted |
| Supply current, power-down | whole IP, clock stopped, last 100 ns of 400 ns | 0.003 | 0.017 | 0.598 | uA | CI power, extracted, routed logic |
| of which logic side | header, release and clamps on vddd | 0.0005 | 0.004 | 0.143 | uA | CI power |
| Bias settling | to 1 % after pd falls, or after a 10 us supply ramp | 92.6 | 103.5 | 121.3 | ns | CI, extracted |
| Wake-up hold | falling edges of clk from pd falling to ready | 64 | 64 | 64 | edges | CI power, routed logic (1.07 us at 60 MHz) |
| Logic release | pd falling to kirs_sar's pd falling, behind the header | 4.7 | 6.0 | 10.0 | ns | CI power, routed logic, schematic supply switch |
| Logic supply droop | lowest point of vddl below vddd while converting | 25.1 | 32.4 | 41.9 | mV | CI power, routed logic |
| DAC line delay | falling clk to the latest DAC line or comp_en at mid-supply, on vddl | 0.591 | 0.851 | 1.371 | ns | CI power, routed logic |
| Logic setup and hold slack | slow library, 5 % derate | | 0.128 | | ns | flow |
| Logic setup and hold slack | fast library, 5 % derate | | 0.122 | | ns | flow |
| Logic clock-to-output | falling clk to the latest ctl line, slow library with derate | | 1.37 | | ns | flow |

The SNDR, ENOB, DNL and INL rows and the figures of merit come from the model, which takes every DAC step as settled
at the next decision. At slow_cold that fails for the b halves of bits 3 and 4, so there the converter's DNL and INL
on transistors are worse than these rows and its SNDR is below the model's.

The offset of the converter follows the comparator's trip point, so with mismatch it is a few LSB. The comparator's
metastability rate is an upper bound, computed from the density of its input near zero and the steepest slope of the
measured delay curve, because no decision of a million comes near it. The decision error rate is the share of
decisions whose sign differs from the noise-free input. Nearly all of them fall at residues within the comparator's
noise of zero, where a wrong decision costs at most one code, so the code error rate, the share of conversions more
than one code from the noise-free code, is the figure that shows a comparator that flips.

Power and figures of merit at each corner, from the whole IP's supply current in the power testbench (analog core and
logic, three conversions at 5 MS/s), the reference current of convert (fifteen conversions) and the model's SNDR at
-1 dBFS without mismatch. The Walden figure is P/(2^ENOB fs), and the Schreier figure is SNDR + 10 log10(fs/2/P).

| Corner | Supply power, whole IP (uW) | of which logic (uW) | vref power (uW) | Total (uW) | SNDR (dB) | Walden (fJ/step) | Schreier (dB) |
|---|---|---|---|---|---|---|---|
| typical | 139.0 | 65.8 | 12.3 | 151.3 | 59.50 | 39.2 | 161.7 |
| slow_cold | 97.6 | 52.4 | 12.8 | 110.4 | 59.66 | 28.1 | 163.2 |
| fast_hot | 206.0 | 87.7 | 11.7 | 217.7 | 59.26 | 58.0 | 159.9 |

kirs_sar's current is counted at transistor level, with its 15 clock gates, so the figures of merit include the
logic. Before the registers that hold were gated, the routed logic drew 130.7 uA at typical, more than twice the
analog core.

## Curves

Decision delay against overdrive, worse polarity, on the extracted comparator core at the three corners, from the
comparator runs of the model bench. The dotted lines are the model's fit t = t0 + tau ln(0.1 V/V), with tau the
slope over 0.3 to 3 mV and t0 from 10 to 100 mV.

![Decision delay against overdrive](plots/delay_vs_overdrive.png)

SNDR from the model against input amplitude near Nyquist, and against input frequency at -1 dBFS, with the block
results of each corner and no mismatch:

![Model SNDR](plots/sndr.png)

DNL and end-point INL from the model, with the bit weights of one mismatch sample measured at typical:

![Model DNL and INL](plots/dnl_inl.png)

The drawn comparator core (23 um by 133 um), preamplifier at the bottom, StrongARM latch and SR latch above it, each
group in its own guard ring:

![kirs_comparator layout](kirs_comparator.png)

One side of the capacitor array (93 um by 125 um), the 32 x 32 grid under its TopMetal1 sheet inside the dummy ring,
and the bottom-plate drivers below it:

![kirs_cdac layout](kirs_cdac.png)

The sampling switch (48 um by 28 um), with its boot capacitor on the left and the cancellation capacitor on the right:

![kirs_tgate layout](kirs_tgate.png)

The bias (34 um by 66 um), with the resistor between its dummies on the left:

![kirs_bias layout](kirs_bias.png)

The curves are made by `make records` (model/records.py) from the model runs of the CI run on 146b382, before the
array, switch and bias were drawn, and the layout plots by `make layout-png`. doc/model_records.md holds the same sweeps as tables.

## Integration notes

- Feed the inputs from a source of 100 ohm or less per side. The switches track for 25 ns, and the testbenches use
  100 ohm.
- Decouple vref close to the IP. The testbenches reach it through 5 ohm, and it carries the DAC's switching charge.
- The testbenches place 64 switching inverters 30 um from the comparator's guard ring, on their own supply. Keep
  logic at least that far away, and keep vsub tied to the analog ground only.
- kirs_sar's registers that hold are clock-gated with sg13g2_lgcp_1, and its supply comes from vddd through
  kirs_logic_supply. Place kirs_sar and kirs_logic_supply beside the aggressor rows of the floorplan, on the digital
  supply, and keep vddd at the level of vdd.
- The comparator offset (sigma 3.1 mV) is not trimmed. It appears as a converter offset of a few LSB and
  costs reach on one side.
