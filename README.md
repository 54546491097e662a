# KIRS

KIRS is a 10-bit, 5 MS/s fully differential SAR converter on IHP SG13G2, built from 1.2 V sg13_lv devices. It serves
the sensor channels of a wearable health monitor that sits beside a busy processor and radio, and it sleeps between
sensor bursts. The datasheet is doc/datasheet.md. Its comparator keeps its decisions while digital logic switches on
the same clock edge. The defence is balance: both halves of the signal path are drawn and loaded alike, so supply,
ground and substrate bounce arrive as common mode, and every testbench carries a lumped substrate network driven by
64 switching kit inverters. Every analog leaf (the comparator core, the capacitor array, the sampling switch and the
bias) is drawn, checked and extracted, and every comparator and converter figure below comes from those
extractions. The conversion control kirs_sar is clock-gated, and it sits on the digital supply behind a thick-oxide
header that power-down opens, so its current is counted at transistor level by the power testbench, with the routed
logic driving the converter.

```
 vinp --[100 ohm]--> kirs_tgate --> top_p ==+== kirs_cdac (P) <== ctl_pa/pb[9:1]
                                            |
                                      kirs_preamp --> kirs_strongarm --> kirs_srlatch --> comp --> kirs_sar
                                            |   ^ nbias        ^ clk_comp = clk AND comp_en
 vinn --[100 ohm]--> kirs_tgate --> top_n ==+== kirs_cdac (N) <== ctl_na/nb[9:1]
                                        kirs_bias (pd) --> nbias
 vddd --> kirs_logic_supply (header, release, clamps) --> vddl --> kirs_sar (routed, clock-gated)
```

A conversion takes 12 cycles of the 60 MHz bit clock. The inputs are tracked for 25 ns onto the top plates of two
1024-unit cap_cmim arrays (about 2.2 pF a side). Each array is split in two halves per bit, so every decision moves
one top plate down and the other up by the same step, and the comparator input stays at the 0.65 V input common mode
for the whole conversion. Full scale is 0.8 V differential, and one LSB is 1.5625 mV.

## Results

Every figure below comes from one whole `.ci/run` on a clean clone of main (commit 0387e34) with shared/ beside it
and an empty HOME, on 2026-12-26 (signoff 1.6c, all seven configurations side by side on 8 cores, nothing else
running), unless the row says otherwise. The run took 6302 s and 768 core-minutes of user time, and it exited 0:
signoff/kirs.toml (36 of 36 rows, its two planted faults caught), kirs_power.toml, kirs_comparator.toml,
kirs_crossings.toml, kirs_cdac.toml, kirs_tgate.toml and kirs_bias.toml ended SIGNOFF PASS, and 332 tests passed.
Every analog leaf is drawn and extracted with capacitance only, and every testbench and the model's block runs
simulate the four extractions (comparator core, array, switch and bias). The logic runs as RTL in d_cosim in
convert, and as the routed netlist at transistor level (kit cells with each net's extracted capacitance) in power.
signoff marks these rows "on the schematic" in its own table, because the aggressor inverters of the substrate
network, the logic's kit cells and kirs_logic_supply are simulated from their SPICE netlists. kirs_logic_supply, the
logic's supply switch, is not drawn yet (signoff/pending). The datasheet, doc/datasheet.md, gives the same figures
as an integrator reads them.

| Row | Figure | Limit | typical | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|---|
| decision_delay | delay.delay_1mv_ns | at most 3 ns | 0.790 | 1.373 | 0.598 | met (extracted) |
| decision_delay_stretch | delay.delay_1mv_ns | at most 1.5 ns (stretch) | 0.790 | 1.373 | 0.598 | met (extracted) |
| offset_sigma | offset.offset_mv | sigma at most 5 mV | 2.53 (30 samples) | not run | not run | met (extracted) |
| input_noise | noise.noise_mv_rms | at most 0.5 mV rms | 0.278 | 0.259 | 0.304 | met (extracted), estimate from .noise |
| immunity | immunity.decision_errors | at most 0 errors | 0 | 0 | 0 | met (extracted) |
| function_typical | convert.wrong_codes | at most 0 codes | 0 | not run | not run | met (extracted) |
| function_corners (DR7) | convert.wrong_codes | at most 0 codes | 0 | 0 | 0 | met (extracted) |
| first_conversion | convert.first_code_error_lsb | at most 1 LSB | 0 | 0 | 0 | met (extracted) |
| active_current | power.active_current_ua | at most 350 uA | 115.8 | (90.4) | (156.1) | met (extracted, routed logic) |
| powerdown_current (DR2) | power.powerdown_current_ua | at most 1.0 uA | (0.017) | (0.003) | 0.598 | met (extracted, routed logic) |
| bias_startup | startup.settle_ns | at most 1000 ns | 103.5 | 121.3 | 92.6 | met (extracted, also in kirs_bias.toml) |
| sndr | model.sndr_db | at least 56 dB, 5 seeds | 59.35 to 59.44 | 59.39 to 59.52 | 59.11 to 59.26 | met (model) |
| model_delay_agreement | model.delay_agreement_pct | at most 20 % | 1.33 | (8.31) | (4.14) | met (model against the extracted core) |
| model_dnl | model.dnl_lsb | stretch, no limit | 0.053 | 0.077 | 0.045 | printed (model, no mismatch) |
| model_error_rate | model.decision_error_rate | stretch, no limit | 0.014 | 0.013 | 0.016 | printed (model) |
| model_metastability_rate | model.metastability_rate | stretch, no limit, upper bound | 2.0e-61 | 4.8e-22 | 2.7e-64 | printed (model) |
| logic_bench | logic.failures | at most 0 | 0 (939 conversions) | | | met (RTL) |
| logic_reset | logic_reset.unknown_outputs | at most 0 | 0 | | | met (RTL) |
| logic_slack_slow | flow.slack_slow_ns | at least 0 ns | 0.128 | | | met (routed, slow library) |
| logic_slack_fast | flow.slack_fast_ns | at least 0 ns | 0.122 | | | met (routed, fast library) |
| logic_route_violations | flow.route_violations | at most 0 | 0 | | | met (routed) |
| core_decision_delay (kirs_comparator.toml) | delay.delay_1mv_ns | at most 3 ns | 0.790 | 1.372 | 0.598 | met (extracted core and bias) |

Rows of the project's own, for the findings of the design review (doc/design_review.rst), the crossings
(doc/crossings.md), the logic's power budget, the rule script and the drawn leaves' own configurations:

| Row | Figure | Limit | typical | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|---|
| power_function (L1, W1) | power.wrong_codes | at most 0 codes | 0 | 0 | 0 | met (extracted, routed logic) |
| wake_edges (W3) | power.wake_edges | exactly 64 edges | 64 | 64 | 64 | met (extracted, routed logic, schematic supply switch) |
| ctl_delay (W2) | power.ctl_delay_ns | at most 1.5 ns | 0.851 | 1.371 | 0.591 | met (routed logic, schematic supply switch) |
| release_glitches (W4) | power.release_glitches | at most 0 crossings | 0 | 0 | 0 | met (routed logic, schematic supply switch) |
| logic_current (L1, B7) | power.logic_current_ua | at most 60 uA | 54.8 | (48.5) | (66.4) | met (routed logic) |
| logic_powerdown (L1, B2) | power.logic_powerdown_ua | at most 0.2 uA | (0.004) | (0.0005) | 0.143 | met (routed logic, schematic supply switch) |
| supply_release (W3) | logic_supply.release_vddl_share | at least 0.9 | 0.998 | 0.998 | 0.999 | met (schematic supply switch) |
| supply_droop (W2) | logic_supply.droop_mv | at most 40 mV | 30.4 | 26.8 | 35.3 | met (schematic supply switch, switched load) |
| supply_leakage (B2) | logic_supply.powerdown_ua | at most 0.2 uA | 0.003 | 0.0003 | 0.082 | met (schematic supply switch) |
| gain_error (DR1) | convert.gain_error_pct | at most 5 % | 3.16 | 2.52 | 3.92 | met (extracted) |
| sampler_thd (DR4) | sampler.thd_db | at most -65 dB | -75.2 | -74.7 | -75.3 | met (extracted) |
| switch_vds (R4) | sampler.switch_vds_max_v | at most 1.5 V | 1.310 | 1.368 | 1.374 | met (extracted switch) |
| switch_vgs (R4) | sampler.switch_vgs_max_v | at most 1.5 V | 1.265 | 1.190 | 1.374 | met (extracted switch) |
| tail_margin (DR5) | noise.tail_margin_mv | at least 50 mV | 124.0 | 113.6 | 114.8 | met (extracted) |
| sr_glitches (DR6, R1) | delay.sr_glitches | at most 0 events | 0 | 0 | 0 | met (extracted) |
| bias_ramp (DR8) | startup.ramp_current_ratio | at least 0.5 | 1.001 | 1.001 | 1.001 | met (extracted bias) |
| bias_floor (R3) | startup.bias_current_ua | at least 3.3 uA | 10.14 | 6.73 | 15.22 | met (extracted bias) |
| immunity_mismatch (S2) | immunity.decision_errors | at most 0 errors, 5 seeds | 0 (5 seeds) | 0 (5 seeds) | 0 (5 seeds) | met (extracted) |
| sndr_typical | model.sndr_db | at least 56 dB | 59.50 | | | met (model) |
| model_inl (L6) | model.inl_lsb | stretch, no limit | 0.193 | 0.124 | 0.183 | printed (model, no mismatch, code density) |
| model_code_error_rate (L3) | model.code_error_rate | stretch, no limit | 0 | 0 | 0 | printed (model) |
| tail_margin (kirs_crossings.toml) | noise.tail_margin_mv | at least 50 mV | ss, 1.08 V, 85 C: 76.2 | | | met (extracted) |
| lu_b, wide_metal_spacing (kirs_comparator.toml) | rules.*_violations | at most 0 | 0, 0 | | | met (drawn core) |
| binary_departure (kirs_cdac.toml, B4) | weights.binary_departure_lsb | at most 0.1 LSB | 0.028 | 0.026 | 0.031 | met (extracted array) |
| top_plate_undriven (kirs_cdac.toml, B4) | weights.undriven_ff | at most 40 fF | 27.3 | 27.5 | 27.1 | met (extracted array) |
| on_resistance (kirs_tgate.toml) | ron.ron_max_ohm | at most 130 ohm | 79.4 | 127.5 | 62.9 | met (extracted switch) |
| bias_startup, bias_floor, bias_ramp (kirs_bias.toml) | startup.* | as above | 103.5, 10.14, 1.001 | 121.3, 6.73, 1.001 | 92.6, 15.22, 1.001 | met (extracted bias and core) |

Figures in brackets are measured by the same runs at corners where the specification gives no limit. The power
testbench at slow_cold runs in signoff/kirs_power.toml, beside kirs.toml, so that it starts at the beginning of CI.
The power-down row is judged at fast_hot alone, as the specification gives it, and the active current at typical
alone. Both come from the power testbench, which wakes the IP from power-down and counts the analog supply and the
logic's metered supply: at typical the analog core draws 61.0 uA and the logic 54.8 uA (0.91 pC a cycle) while
converting, and at fast_hot in power-down the analog core draws 0.455 uA and the logic side (header, release and
clamps) 0.143 uA. convert prints the analog core's own currents under the same names, with no row: 61.1, 41.7 and
89.5 uA converting, 0.580 uA in power-down at fast_hot. Other figures of the same runs: the reference draws 15.3,
16.0 and 14.6 uA on average over the fifteen conversions of convert (8.2, 8.9 and 7.5 uA with the schematic array,
because the drawn array's small bits couple their bottom plates to each other, doc/design_notes.md), the
preamplifier gain is 5.20, 4.97, 5.23, the bias current is 10.1, 6.7, 15.2 uA, the converter's offset is 0.05,
-0.06, -0.03 LSB, and the model gives an SNDR at -0.5 dBFS of 59.90, 60.12, 59.84 dB, a reach of 780.7, 782.0,
779.1 mV and an INL from the weights alone of 0.093, 0.145, 0.084 LSB without mismatch (typical, slow_cold and
fast_hot in that order). Against the run with the schematic array, switch and bias, the gain error fell by about
0.8 % at every corner, because the drawn top plate carries 27 fF that no bit drives against the 40 fF estimated
before, and the model's DNL without mismatch rose from 0.003 to about 0.05 LSB with the drawn weights. The four
planted faults were all caught: a bias resistor with a slipped decimal in schematic and layout (input_noise), a
guard ring on the wrong net (LVS of kirs_comparator), a decision written one bit off in kirs_sar (logic_bench), and
the joins of two array halves swapped in generator and layout (binary_departure of kirs_cdac.toml, 1.006 LSB).

The comparator's wiring was balanced before this run (doc/design_review.rst, L4). The rule script reads the largest
coupling imbalance of a pair as 0.119 fF (latch_p and latch_n to vdd). The trip point without mismatch is 0.049 mV at
every corner.

Records outside CI, from earlier designs and not run again on this one: the offset over 200 mismatch samples at
typical was 3.26 mV (doc/offset_200.md, `make offset-200`, comparator before its wiring was balanced), and 64
transistor conversions of a tone compared code by code with the model are in doc/model_vs_transistors.md (`make
fft`), which found that the transistors convert with 1.0 % more gain than the model's small-signal weights give. The
model's sweeps and linearity in doc/model_records.md and the datasheet's curves come from `make records` on the model
runs of the CI run on 146b382, with the schematic array, switch and bias.

The power testbench now keeps ngspice's own truncation tolerance only through the supply ramp and the release and
runs with trtol 25 from 60 ns on (doc/design_notes.md). One whole `.ci/run` on a clean clone of main at commit
43f7d62, with shared/ beside it and an empty HOME, on 2026-12-27, ran with other simulations of this project beside
it on the same 8 cores, about half of the machine in its first 30 minutes. It took 7355 s and 820 core-minutes and
exited 1. Its three power runs took 69 (fast_hot), 76 (typical) and 77 (slow_cold) minutes of wall time, against 85
to 103 before, and met every row: codes 509, 879 and 514 at typical, active current 115.1 uA (logic 54.1 uA, 1.3 %
less than with trtol 7 throughout), power-down current 0.597 uA at fast_hot, ctl_delay 0.860, 1.389 and 0.598 ns,
wake_edges 64 and release_glitches 0 at every corner. On the loaded machine convert at typical and the start-up run
at typical of kirs_bias.toml ran past signoff's 60- and 30-minute time-outs, so their rows had no value in that run.
Every other row of kirs.toml and kirs_bias.toml was met, the other five configurations ended SIGNOFF PASS, and 332
tests passed. The figures of this section are from the run on 0387e34.

Run time. One whole `.ci/run` on a clean clone of acd6802, with shared/ beside it and an empty HOME, on 2026-12-28,
took 4184 s and 482.4 core-minutes on 8 cores (up to four other simulations of this project beside it in its first
40 minutes) and exited 0; the CI run of the same commit on another 8-core host took 6361 s and 804.8 core-minutes and
failed in kirs.toml's spec check, on a row that the part of its output on record does not name. signoff's time-outs
are wall-clock, and on the first host convert, the longest model run and kirs_bias.toml's start-up run at slow_cold
took 35 of their 60, 11.8 of 20 and 17.8 of 30 minutes, which a host 1.7 times slower brings to their limits. So
kirs.toml and kirs_bias.toml now set patience = 2, which doubles every time-out, convert runs with xtrtol 25 and
startup with trtol 25, and .ci/run gives kirs.toml half as many jobs again as there are cores, so that the rows at
the end of kirs.toml (the sampler, the mismatch runs of immunity) start earlier (doc/design_notes.md, CI run time).
The whole CI on 0a72072 then took 3262 s and 398.5 core-minutes on the same 8 cores with nothing else running, and
exited 0: all seven configurations SIGNOFF PASS, 332 tests passed. CPU time a run, read from /proc every 10 s: power
35 to 38 minutes, convert 12 to 13, the sampler 11 to 12, startup 5 to 6, the model's 18 runs 83 in all and the 18
immunity runs 48 in all. Against the run on acd6802 only the start-up rows moved: bias_startup at slow_cold 121.45
against 121.29 ns, and bias_floor by 0.01 %; every other value of the seven configurations' tables (spec/values.csv)
was the same. A second whole CI on 77e2992 (README, design notes and open items after 0a72072) took 3916 s and 481.6
core-minutes on the same machine with nothing else running, exited 0 and gave every value of those tables again, so
the same work varied by a fifth between two runs on one host. Of the figures that no row judges, convert's analog
currents read 61.0, 41.7 and 89.4 uA converting, 15.2, 15.9 and 14.5 uA of reference and 0.584 uA in power-down at
fast_hot. That is still more than the 30 minutes aimed at on 8 cores and far more than the about 200 core-minutes
that a machine of 2 cores can finish in 120 minutes (signoff/pending).

## Drawn comparator core

The preamplifier, the StrongARM latch and the SR latch are drawn as one cell, kirs_comparator, by
layout/kirs_comparator.py (`make layout`, about a second). It places IHP's PCells in groups stacked along one
vertical centre line, and every group sits in its own guard ring: a ptap ring on vsub around each NMOS group and an
ntap ring on vdd, in NWell, around each PMOS group. vss never taps the substrate. The preamplifier's input pair and
the StrongARM pair are each a cross-quad over two rows, and the two rppd loads sit between dummy resistors. Every
dummy has its gate, source and drain on vsub, so LVS drops it. The wiring is mirrored about the centre line, because a
difference of 0.2 fF in the clock's coupling to the two latch outputs moves the trip point by about 1 mV
(doc/design_notes.md). The two nets of a pair share one track level where their spans clear each other, and pairs
that cross take two levels of their own with the order swapped at the next crossing. Single nets with a port (clk,
nbias, pd) run across the whole width. The cell is 23 um wide and 133 um tall.

![kirs_comparator](doc/kirs_comparator.png)

signoff/kirs_comparator.toml judges the cell on its own: the kit's DRC deck, LVS, a capacitance-only extraction,
the decision delay at 1 mV on the extracted netlist at the three corners, and our own script for the latch-up rule
LU.b and the wide-metal spacing rules (layout/rules.py). The script also prints, for each differential pair (inp and
inn, amp_p and amp_n, latch_p and latch_n, inner_p and inner_n), the largest difference between the two halves'
extracted capacitance to any net and to that net's mirror image (imbalance_*_ff). The same extraction stands in for the three schematics in
every bench of signoff/kirs.toml, so the comparator rows, the converter rows and the start-up and sampler benches run
on the drawn core.

## Drawn array, switch and bias

The other three analog leaves are drawn the same way, each by its own short klayout.db script from IHP's PCells, with
the shapes, vias and tap rings that every script needs in layout/common.py. Each has its own configuration of kind
analog, which runs the kit's DRC deck, LVS and a capacitance-only extraction and judges the extraction on a short
testbench of its own. signoff/kirs.toml lists all four drawn leaves with their layout keys, so every testbench and
the model simulate the four extractions and no estimated wire load is left in them.

| Cell | Script | Size | Configuration and its rows |
|---|---|---|---|
| kirs_cdac | layout/kirs_cdac.py | 93.2 x 125.3 um | signoff/kirs_cdac.toml: binary_departure (at most 0.1 LSB), top_plate_undriven (at most 40 fF) |
| kirs_tgate | layout/kirs_tgate.py | 48.3 x 28.4 um | signoff/kirs_tgate.toml: on_resistance (at most 130 ohm) |
| kirs_bias | layout/kirs_bias.py | 33.8 x 65.8 um | signoff/kirs_bias.toml: bias_startup (locked), bias_floor, bias_ramp |

The array holds one side's 1024 units (1022 bit units and the two top-plate dummies on vref and vss) as a 32 x 32
grid of cap_cmim 1.15 um squares at a 2.59 um pitch, inside a ring of 132 dummy units with both plates on vss. The
top plate is one TopMetal1 sheet that overhangs the outer plates by 0.25 um, which gives the edge units the fringe
that the inner ones get, and stops 5 um short of the ring, which keeps the ring's capacitance off the top plate.
Bits 9, 8 and 7 take whole columns, interleaved and mirrored about the centre, bit 6 takes one column a side split
at the middle row and crossed over, and bits 1 to 5 and the two dummies fill the two middle columns, mirrored about
the middle row. Each unit drops through Via4 onto its half's Metal4 track under its own plate, so no join runs
under the sheet between the plates (doc/design_review.rst, B4), and the halves are gathered on Metal3 below the
grid to their drivers, which sit along the bottom edge in their guard rings. The weights testbench (bench/
cdac_weights.sp) drives vref with a 1 MHz source and reads each half's share of the top plate by `.ac`, and the
total capacitance with the top plate driven. binary_departure is the largest distance of a half's share from its
unit count after one gain fitted over the 18 halves, and top_plate_undriven is the top plate's capacitance to
everything that no bit and no vref drives. The planted fault cdac_half_joins_swapped swaps the joins of halves 1a
and 2a in the generator and the layout script alike, so LVS still matches, and the weights row catches it.

The switch keeps the devices on the boosted gate in one band between the boot_top well and the switch PMOS,
because every fF on gate or boot_top takes a share of the boot capacitor's charge (about 1.5 ohm of on-resistance a
fF at slow_cold). The input is joined on a track over the tops of the switch's fingers, and the top plate on a track below them. While the
switch is off its fingers still couple 2.9 fF from the input to the top plate, so an input that moves during a
conversion moves the residue. A cap_cmim of the same value from the other side's input (the port opposite) cancels
the differential part (doc/design_notes.md). The on-resistance testbench (bench/tgate_ron.sp) runs nine switches at
0.25 to 1.05 V through two conversion periods and reads the current into a source 10 mV above the input late in the
second sampling phase.

The bias has its PMOS mirror as one four-finger row (A B B A) with a dummy at each end, the reference between its
four copies (W W R W W) with dummies, the rppd resistor between two dummy resistors in its own ptap ring, and the
three cap_cmim above the PMOS. The vss and vdd trunks run between the nbias, pgate and kick trunks, which halved
their coupling.

![kirs_cdac](doc/kirs_cdac.png)

![kirs_tgate](doc/kirs_tgate.png)

![kirs_bias](doc/kirs_bias.png)

## Converter model

SNDR, DNL and the error rates can't come from transistor runs within CI, so model/kirs_model.py converts with the
converter's equations, on parameters that it measures itself at the corner and mismatch seed that signoff gives it.
It is the command bench `model`, and its four block runs use the same netlists as every other bench (the extracted
comparator core, array, switch and bias):

| Block run | Deck | What the model takes |
|---|---|---|
| weights | model/decks/weights.sp | `.ac` with vref as the only source, one half of one bit at a time, on kirs_adc with the switches open: the share of each half of the top-plate capacitance, with the switch, comparator and their drawn wiring attached and not renormalised, and the total top-plate capacitance for kT/C |
| noise | bench/noise.sp | the comparator's input-referred noise, the estimate from `.noise` that the noise bench makes |
| comparator | model/decks/comparator.sp | trip point by bisection, then decisions at 100, 30, 10, 3, 1 and 0.3 mV of each sign. On the worse polarity, tau of t = t0 + tau ln(0.1 V/V) is the slope over 0.3, 1 and 3 mV, where regeneration sets the delay, and t0 the intercept over 10, 30 and 100 mV with that slope |
| sampling | model/decks/sampling.sp | twelve single tracking phases of a near-Nyquist tone at -1 dBFS on kirs_adc, one ngspice run each, each started from the sample of the conversion before and read 8 ns after the switch opens. A phase whose operating point fails is run again 3 degrees on. The held error is fitted as a polynomial in level and slope |

The converter then adds the sampling error and kT/C noise to each sample, and makes ten decisions, each with the
comparator's offset and Gaussian noise. A one subtracts the measured weights of half a on the P side and half b on the
N side, and a zero adds the other two. A decision whose time t(V) runs past the falling edge leaves comp as it was.
The weights are settled shares, so the model leaves out the DAC's settling, which at slow_cold is not complete
for the b halves of bits 3 and 4 at the next decision (datasheet, Timing). The figures are:

| Figure | Definition |
|---|---|
| sndr_db, sndr_half_dbfs_db | SNDR of 16384 samples of a tone with 8191 cycles, at -1 and -0.5 dBFS of 0.8 V, rectangular window |
| dnl_lsb, inl_weights_lsb | largest DNL and end-point INL over codes 1 to 1022, from the code edges that the weights give |
| inl_lsb | largest end-point INL from a code-density test (IEEE Std 1241) of 2^20 model conversions of a 4.897 kHz sine at 0.8 V, noise off, sampling error included |
| reach_mv | largest input either way that still lands inside the codes, offset included |
| decision_error_rate | share of a million decisions (100 000 conversions of the tone at random phases) whose sign differs from the noise-free input. Near zero residue this is the comparator noise at work, and a wrong decision there costs at most a code |
| code_error_rate | share of the same 100 000 conversions whose code lies more than one code from the noise-free code of the same input |
| metastability_rate | upper bound: the density of the comparator input near zero times the width of the band that resolves too late, with the delay extended below 0.3 mV at the steepest slope measured between neighbouring overdrives (tau_steepest_ps) |
| delay_agreement_pct | model delay at 1 mV against the transistor delay at 1 mV of the same run |

A model run took about 11 minutes in the CI run named under Results, with eleven runs sharing eight cores. Most of it goes to the twelve tracking
phases (about three minutes on a loaded machine) and the comparator decisions (about two), and the cuts that were
tried beyond those made moved the figures (doc/design_notes.md). `python3 model/kirs_model.py --parameters FILE
--inputs INPUTS --noise off` converts a list of inputs (one differential voltage a line, with its slope in V/s as an
optional second column) on the parameters that a run saved in its folder (parameters.json).

## Blocks

| Block | File | Function |
|---|---|---|
| kirs_bias | spice/kirs_bias.sp, layout/kirs_bias.py | Constant-gm beta multiplier on an rppd resistor, start-up leg, power-down |
| kirs_tgate | spice/kirs_tgate.sp, layout/kirs_tgate.py | Bootstrapped CMOS sampling switch with its own driver, and the capacitor from the other side's input that cancels its feedthrough |
| kirs_cdac | spice/kirs_cdac.sp, layout/kirs_cdac.py | One side of the split binary array with its bottom-plate drivers, netlist generated by spice/gen_cdac.py |
| kirs_preamp | spice/kirs_preamp.sp | Resistively loaded NMOS preamplifier that isolates the array from kickback |
| kirs_strongarm | spice/kirs_strongarm.sp | StrongARM latch |
| kirs_srlatch | spice/kirs_srlatch.sp | NAND SR latch with inputs skewed low |
| kirs_comparator | spice/kirs_comparator.sp, layout/kirs_comparator.py | Preamplifier, StrongARM latch and SR latch, drawn as one cell |
| kirs_adc | spice/kirs_adc.sp | The converter with its kit interface cells (clock gate, and the isolation cells that hold every line from the logic at its sampling state while the logic's pd is high) |
| kirs_logic_supply | spice/kirs_logic_supply.sp | The logic's supply switch: a thick-oxide header from vddd to vddl, its decoupling, the release that holds the logic's pd high until vddl is up and the logic's clear has settled, and the clamps that hold data, valid and ready low while the logic is off |
| kirs_sar | rtl/kirs_sar.sv, rtl/kirs_clock_gate.sv | Conversion control, clock-gated with sg13g2_lgcp_1. Runs in ngspice through d_cosim in convert (bench/kirs_sar_cosim.sv, bench/sar_cosim.inc), and as the flow's routed netlist at transistor level in power (flow/gates_spice.py, `make gates`) |

## Wake-up from power-down

In power-down the header of kirs_logic_supply is open and vddl sits near 0 V, so kirs_sar holds nothing. When pd
falls, the bias starts, and 800 um of sg13_hv_pmos charge the 12 pF on vddl in a few ns. The release detector, an
inverter skewed high, lets up_b fall once vddl is within about one PMOS threshold of vddd, and 37 fF on up_b hold the
logic's pd (pd_logic) about 2 ns longer, because at slow_cold the logic's cells still sit at mid-levels when vddl
passes the trip point. Until pd_logic falls, kirs_sar is held in its clear and kirs_adc's isolation cells hold every
line from it at its sampling state. Then both let go together, the release passes kirs_sar's two-stage synchroniser,
and ready rises at the 64th falling edge of clk after pd_logic falls. In the power testbench pd falls 13.3 ns before
a falling edge, so that is also the 64th edge after pd.

The power testbench shows the whole sequence on transistors at each corner, with the routed logic on vddl. The
figures below are from the CI run named under Results.

| Figure | typical | slow_cold | fast_hot | Row |
|---|---|---|---|---|
| pd falling to pd_logic falling (release_ns) | 6.0 | 10.0 | 4.7 | |
| vddl where pd_logic falls, share of vddd (release_vddl_share) | 0.997 | 0.995 | 0.999 | |
| falling edges from pd to ready (wake_edges) | 64 | 64 | 64 | exactly 64 |
| crossings at the arrays' drivers from pd to the first sample (release_glitches) | 0 | 0 | 0 | at most 0 |
| vddl's lowest point below vddd while converting (vddl_droop_mv) | 32.4 | 25.1 | 41.9 | |
| falling edge of clk to the latest DAC line or comp_en at mid-supply (ctl_delay_ns) | 0.851 | 1.371 | 0.591 | at most 1.5 |
| rising edge of clk to the clear of the DAC lines (clear_delay_ns) | 1.157 | 1.872 | 0.825 | |

The DAC lines' delay is the flow's clock-to-output as the transistors see it on the drooping vddl. The flow gives
1.37 ns at its slow library with a 5 % derate on an ideal rail, and the slow_cold run gives 1.371 ns with vddl 25.1 mV
low, about the flow's derated figure, so the derate covers the droop that is left. With the first switch (200 um and 4 pF) the droop was 82 mV at
typical (doc/design_notes.md). kirs_sar's pd must be high, or rst_n low, while vddd ramps up at power-up (datasheet).

## Testbenches

The testbenches are plain ngspice decks in bench/, and bench/substrate.sp holds the substrate, supply and aggressor
network that every one of them carries. Measurements that ngspice's `meas` can't make are small Python scripts in
meas/ and layout/, with their tests in tests/. Times are wall-clock minutes for one run at typical, with one ngspice
thread, in the CI run named under Results, where eleven runs shared eight cores.

| Bench | Circuit and stimulus | Figures | Time a run |
|---|---|---|---|
| convert | kirs_adc with kirs_sar in d_cosim. Power-down entered during a sampling phase with the clock stopped, release, the 64-cycle hold, then 15 conversions: plus and minus 0.5, 1.5, 2.5 and 4.5 LSB, six large levels whose codes exercise every data bit both ways against its neighbours, and the first level again | wrong_codes, gain_error_pct, offset_lsb, first_code_error_lsb, and the analog core's own active_current_ua, reference_current_ua and powerdown_current_ua, which no row judges | 41 |
| power | kirs_adc driven by the routed kirs_sar at transistor level (no d_cosim), the logic on vddd through kirs_logic_supply and a 0 V meter. The IP powers up asleep, pd is released at 20 ns, the 64-cycle hold follows, then three conversions (-2.5 LSB, 0.557 V, 2.5 LSB) and power-down with the clock stopped, 400 ns. meas/power_timing.py times every DAC line and comp_en from the falling edge of clk, and counts the crossings of the isolated lines from the release to the first sample | active_current_ua, powerdown_current_ua, analog_current_ua, logic_current_ua, logic_charge_pc, analog_powerdown_ua, logic_powerdown_ua, reference_current_ua, wrong_codes, wake_edges, release_ns, release_vddl_share, vddl_droop_mv, ctl_delay_ns, clear_delay_ns, release_glitches | 85 to 103 |
| logic_supply | kirs_logic_supply alone, its switched rail loaded by an sg13g2_inv_8 that charges 0.75 pF at every falling edge of clk, as the routed logic draws. Release from power-down with the supply up, 24 clock cycles, power-down with the clock stopped, then a 10 us supply ramp with pd low | release_ns, release_vddl_share, inrush_ma, droop_mv, powerdown_ua, ramp_release_vddl_v, ramp_pd_logic_peak_v | 2 to 4 |
| sampler | kirs_tgate and kirs_cdac through a 100 ohm source, the comparator on the top plates, a near-Nyquist tone at -1 dBFS after a full-scale step, held samples read after the switch opens | thd_db, thd_late_db, settle_error_lsb, switch_vds_max_v, switch_vgs_max_v | about 28 |
| delay | kirs_bias and kirs_comparator, each input through 1 kohm into 2.2 pF. Trip point by bisection, then six decisions at 1 mV (below, three above, two below) | delay_1mv_ns (worse polarity), trip_mv, sr_glitches | 2 |
| offset | as delay, trip point by bisection, 30 mismatch samples | offset_mv | 1 a sample |
| noise | .noise of the preamplifier, and of one latch input device at its mid-integration bias | noise_mv_rms, preamp_noise_mv_rms, latch_noise_mv_rms, preamp_gain, tail_margin_mv | 0.05 |
| immunity | as delay, trip point with the aggressor still and running (both searched over 40 mV either side), then a warm-up decision and 100 judged decisions at alternating 3 mV with the aggressor running | decision_errors, trip_shift_mv, sr_glitches | 5 to 6 |
| startup | kirs_bias with the comparator as load and its clock held low. Release from power-down with the supply up, and a 10 us supply ramp with pd low | settle_ns, bias_current_ua, ramp_current_ratio, pd_current_ua | 15 |
| rules (drawn core) | layout/rules.py on the GDS of kirs_comparator | lu_b_violations, wide_metal_violations, lu_b_nplus_areas | seconds |
| weights (kirs_cdac.toml) | one extracted array with its drivers, vref driven at 1 MHz, one half's line low at a time, then the top plate driven | binary_departure_lsb, undriven_ff, unit_ff, total_ff, reference_ff, weight_* | seconds |
| ron (kirs_tgate.toml) | nine extracted switches at 0.25 to 1.05 V, each with its top plate held 10 mV above its input, through two conversion periods | ron_max_ohm, ron_min_ohm, ron_max_level_v (device stress is judged by the sampler bench) | seconds |
| logic | kirs_sar in Icarus beside its reference model, with holds of 8 and 64 cycles. Random decisions, then an ideal comparator on the DAC lines (end codes, alternating codes, random codes), then pd in both phases of every cycle with the clock running and with it stopped at once, pd again during the hold, pd pulses between two edges, rst_n in every cycle and rst_n during power-down | failures, conversions | seconds |
| logic_reset | kirs_sar in Icarus from rst_n low at time 0, with pd low or high, comp 0, 1 or unknown, and the clock running or stopped at either level. Release, conversions, power-down with the clock running and then stopped, and power-down with the clock stopped at once | unknown_outputs | seconds |
| model | model/kirs_model.py and its four block runs (see Converter model) | sndr_db, sndr_half_dbfs_db, reach_mv, dnl_lsb, inl_lsb, inl_weights_lsb, decision_error_rate, code_error_rate, metastability_rate, tau_steepest_ps, delay_agreement_pct | about 11 |
| fft (outside CI) | kirs_adc with kirs_sar in d_cosim, 64 conversions of a tone with 31 cycles in them at -1 dBFS, started from reset | codes, tone value and slope at each sampling instant | about 60 |
| flow | kirs_sar through the kit's stock OpenROAD flow (flow/config.mk, flow/kirs_sar.sdc), then OpenSTA at the slow and fast libraries | slack_slow_ns, slack_fast_ns, route_violations, clock_to_output_ns | 1 |

sr_glitches counts every crossing of comp or compb that the decision sequence does not call for, so comp moving on a
hold, or both outputs low for a moment, counts. Every bench also prints vsub_bounce_mv, the peak-to-peak bounce of the
substrate node that the result survived. A deck whose transient stops early, or whose trip search ends on the edge of
its window, prints nothing and fails.

The logic has two testbenches of its own in bench/logic/, which signoff runs as command benches. The logic bench
compares every output of kirs_sar with a reference model in the middle of every clock phase. The model describes a
conversion as one sequence of clock edges and shares no code with the RTL. The bench also checks that outputs move only
on clock edges or as pd or rst_n is asserted, that nothing moves while either is held, and that ready rises at the
HOLD_CYCLES-th falling edge after the release, and that data reads 0 after every power-down or reset, because the logic's
supply is off in power-down and nothing is retained. Each failure prints a line starting with `fail:`. A programme that does
not finish within its count of clock half periods fails, and the run then ends with exit status 1. The reset test
counts every output bit that is X or Z in the middle of every phase and just after each change of pd or rst_n.

## Ports

kirs_adc, the converter with its kit interface cells (spice/kirs_adc.sp):

| Port | Direction | Function |
|---|---|---|
| vinp, vinn | analog in | Differential input, 0.65 V common mode, full scale plus and minus 0.8 V differential |
| vref | analog in | 0.8 V reference for the DAC drivers |
| vdd, vss | supply | 1.08 to 1.32 V analog supply and its ground |
| vsub | bias | Substrate, tied by the guard rings; NMOS bulks |
| clk | in | 60 MHz bit clock, 12 cycles a conversion |
| pd | in | Power-down, high to sleep; the bias, the preamplifier tail and the comparator clock are off |
| pd_logic | in | The logic's pd from kirs_logic_supply. While it is high the lines from the logic are held at their sampling state |
| sample | in | From kirs_sar, high while the inputs are tracked |
| comp_en | in | From kirs_sar, gates clk into the comparator clock in cycles 2 to 11 |
| ctl_pa[9:1], ctl_pb[9:1] | in | From kirs_sar, bottom-plate controls of the two halves of the P array |
| ctl_na[9:1], ctl_nb[9:1] | in | From kirs_sar, the same for the N array |
| comp | out | Comparator decision, buffered by an sg13g2_buf_1, high when vinp is above vinn at the top plates |

kirs_sar, the conversion control (rtl/kirs_sar.sv, parameter HOLD_CYCLES, 64 by default):

| Port | Direction | Function |
|---|---|---|
| clk | in | Bit clock. State changes on the falling edge |
| rst_n | in | Asynchronous reset, active low |
| pd | in | Power-down. Clears the conversion state at once, and its release is synchronised to clk |
| comp | in | Decision, read on the falling edges of cycles 2 to 11 |
| sample, comp_en | out | To kirs_adc |
| ctl_pa, ctl_pb, ctl_na, ctl_nb [9:1] | out | To kirs_adc. During sampling every a line is low and every b line high |
| data[9:0] | out | Offset binary code, 512 just above zero, held from the end of one conversion to the end of the next. Cleared by pd and rst_n, so it reads 0 after every release |
| valid | out | High for one cycle when data is new |
| ready | out | High once the hold after reset or power-down has ended |

kirs_logic_supply, the logic's supply switch (spice/kirs_logic_supply.sp), on the always-on digital supply:

| Port | Direction | Function |
|---|---|---|
| pd | in | Power-down, high to sleep. Opens the header at once |
| pd_logic | out | The logic's pd, and the isolation of its lines in kirs_adc. Stays high after pd falls until vddl is within about one PMOS threshold of vddd, so the logic wakes into its cleared state and its lines pass only then |
| vddd, vss | supply | Digital supply and ground, the same levels as vdd |
| vddl | out | The logic's switched supply, behind 800 um of sg13_hv_pmos (about 32 ohm at slow_cold) with 12 pF of cap_cmim |
| vsub | bias | NMOS bulks of the release detector |
| raw_data[9:0], raw_valid, raw_ready | in | The logic's outputs |
| data[9:0], valid, ready | out | The same, held low while pd_logic is high |

## Set-up

The project needs ngspice 45, Icarus Verilog, Python 3 with NumPy, KLayout's Python module with IHP's PCells
(`PYTHON_EXE`, /opt/eda/bin/python3 by default), the IHP SG13G2 kit under `PDK_ROOT` (/opt/pdk by default),
OpenROAD and Yosys with OpenROAD-flow-scripts in `FLOW_HOME`, and `signoff`, the sign-off command installed on the
design machines. Only a run of `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the list of open items in signoff/pending.

The main job builds the logic, the DAC netlist and the four layouts, then converts the fifteen levels of the
convert testbench at the typical corner on the four extractions and prints the codes (about 25 minutes):

    make convert

The tests of the model, the measurement scripts, the DAC generator, the rule script, the gate-level netlist writer
and the flow report, in a virtual environment that the command makes under build/ with pytest and NumPy. The tests
of meas/power_timing.py run small ngspice decks, so ngspice must be on the PATH:

    make test

Other targets:

| Target | What it runs |
|---|---|
| `make model` | one model run at typical, block runs included (about 3 minutes) |
| `make logic-bench logic-reset` | the two logic testbenches, into build/logic/ |
| `make flow` | kirs_sar through the stock OpenROAD flow, into build/flow/ (about a minute) |
| `make gates` | kirs_sar through the same flow into build/power_flow/, then build/power/kirs_sar_gates.sp for the power testbench (part of `make all`) |
| `make power` | the power testbench at typical, the whole IP's current with the routed logic at transistor level |
| `make logic-power` | OpenSTA's estimate of the routed logic's power from the activity of a gate-level Icarus run (outside CI, for design work) |
| `make fft` | 64 transistor conversions of a tone and the model on the same inputs, into doc/model_vs_transistors.md (about an hour) |
| `make records` | the model's SNDR sweeps, linearity and delay records into doc/model_records.md, and the datasheet's curves into doc/plots/, from the model runs of a whole signoff run (`MODEL_RUNS`) |
| `make offset-200` | the offset testbench over 200 mismatch samples, into doc/offset_200.md |
| `make crossings` | each block's shortest testbench at the crossings of the specification's ranges (doc/crossings.md) |
| `make layout-png` | doc/kirs_comparator.png |
| `make signoff` | every configuration, one after another |

The whole sign-off, as CI runs it, is `.ci/run`, which also installs what it uses and runs the configurations side
by side: signoff/kirs.toml with a job for every core and half as many again, and each other configuration, among
them kirs_power.toml (the power testbench at slow_cold, which would otherwise start last), with one job. It ends by printing its wall
time and the user time of everything it ran, in core-minutes. The datasheet is doc/datasheet.md.
