# Design notes

These are the failures we met while building KIRS, each with its cause and fix, so that nobody has to find them
twice. Every figure here comes from the schematic, with estimated wire loads, in `signoff sim` runs or in small
sizing decks of the same models.

## Converter bench

- **The whole converter's operating point fails (convert, typical).** While sample is low, the top plates connect
  only to capacitors and gates. ngspice's transient fallback for the operating point then stopped with "timestep too
  small". `op` alone converged, but `tran` did not. The bench now starts with `uic`, which acts as a power-up. The
  supplies step to their values at t = 0, and the reset phase and the 64-cycle hold give the circuit 1 us to settle
  before anything is measured.
- **The convert bench runs far longer than its 8-minute budget.** A full run (5.5 us with the wake-up case) took 21
  minutes at typical, and a 400 ns piece took 47 s. Device evaluation is 90 % of that time. Without the aggressor
  the same piece ran in 10 s, because its 64 inverters and the fast substrate time constants (20 to 50 ps) double the
  number of time points and add 160 PSP devices. Lumping the 2048 unit capacitors changed the time by less than 10 %.
  KLU was slower than the default solver. reltol = 1e-3 halved the time but was not kept, because one LSB is 0.2 % of
  the reference. The bench has `minutes = 60`.
- **A failed measure keeps its old value.** The first full run read the last code after the end of the transient, and
  the echo printed the code before it. The run now lasts 20 ns past the last valid strobe. signoff also voids any run
  in which a failed measure is used again.

## Logic in d_cosim

- **A d_cosim output vector wider than 32 bits hangs ngspice 45.** Ports of up to 32 bits ran, and 33 bits hung. The
  wrapper splits the 50 output bits over two ports, `dout_high[17:0]` and `dout_low[31:0]`, listed in that order.
- **The input bridge must not pass an unknown.** Icarus would take 0 to x to 1 on the clock as two edges, so the
  adc_bridge has equal low and high thresholds at vdd/2.

## Bias

- **The reference current follows process.** It is 5.06 uA at typical, 3.36 uA at slow_cold and 7.59 uA at
  fast_hot, while gm times R of the reference device stays between 1.05 and 1.12. That is how a constant-gm bias
  should behave (the rppd spread and the mobility set the current), and the preamplifier gain stays flat at 4.3 to
  4.7 because its loads are rppd too.
- **The start-up kick does not start the core on slow supply ramps.** Leakage drains the kick node, but the core then
  starts by itself. On fast ramps the kick capacitor couples the node up instead. Ramps of 10 ns to 100 us all
  started, at every corner, in runs without the aggressor.
- **A core that never starts passed both start-up rows.** Leakage then sets both currents, so the ramp ratio reads
  about 1. The row bias_floor now holds startup.bias_current_ua at 3.3 uA or more at every corner, half of the 6.7 uA
  that the bias draws at slow_cold (twice the 3.36 uA reference). On a copy with xstart deleted, the startup bench at
  typical read bias_current_ua = 0.0056, settle_ns = 2997, ramp_current_ratio = 1.000 and pd_current_ua = -0.0023. The
  core started in neither case, so bias_floor failed (bias_startup failed too, on the noise of a 6 nA current), while
  bias_ramp still passed. With the leg in place the same bench reads 10.12, 6.72 and 15.18 uA (typical, slow_cold,
  fast_hot).
- **Timestep too small with a balanced latch (startup, two crossings).** ngspice stopped with "trouble with node vdda"
  at 8.6 us of the supply-ramp case (ff, 1.32 V, -20 C) and at 0.72 us of the power-down case (ff devices with wcs
  passives, 1.32 V, 85 C), and the deck still printed settle_ns = 3000 and ramp_current_ratio = 0 from the part that
  had run. Both stops came 0.4 to 0.6 ns after a clock edge, with latch_p and latch_n equal to four digits for 250 ps.
  In power-down both preamplifier outputs sit at vdd, and during the ramp both inputs sit at vcm, so the StrongARM
  latch started from an exact balance and the solver failed where it finally broke away. A wire load of 4 fF on
  latch_n against 3 fF on latch_p let both crossings run through. The bench now places the drawn kirs_comparator and
  holds its clock low, as comp_en does while the bias settles after power-down, so the latch stays in reset and no
  balance arises. With that bench the six crossings (doc/crossings.md) and the three CI corners ran through. The
  deck also exits with an error, printing nothing, when a transient ends before its stop time.
- **Timestep too small during the supply ramp (startup, slow_cold and fast_hot).** The run stopped at a clock edge
  near the top of the ramp with the SR latch behind the StrongARM latch. The start-up bench loads the preamplifier
  with the StrongARM latch and its wires only, which is the load that the bias sees.

## Comparator

- **The SR latch repeated its previous decision at 1 mV.** With the input NMOS at the top of each NAND stack, the load
  on sn and rn depended on the latch state. The input NMOS now sits at the bottom of the stack, with its source on vss.
- **A plain NAND pair counted every decision as a glitch.** q and qb crossed at 0.55 to 0.68 of vdd on every normal
  flip. Resizing alone reached 0.5 of vdd at slow_cold, at 1.5 to 2 ns of delay. q and qb are now inverters driven from
  the opposite halves, so the falling output always moves first. A consequence is that q and qb can no longer be high
  together, so the row sr_glitches can't fail by construction. The dip of both StrongARM outputs is held off by the
  input threshold of the NAND pair instead, at 0.36, 0.39 and 0.34 of vdd (typical, slow_cold, fast_hot) against a
  dip to about 0.55 of vdd at 1 mV.
- **Minimum-length SR inputs sat too close to the dip.** Their threshold was 0.45 of vdd at slow_cold. Inputs of
  1.5u/0.3u with a 0.3u set PMOS bring it to 0.39 of vdd, for 0.95 to 1.12 ns of delay at slow_cold.
- **The cap_cmim of the comparator benches was 25 % small.** A 33.2 um square is 1.66 pF at typical. The benches use
  38.2 um squares, 2.195 pF.
- **An ideal bias hid the gain spread.** With a fixed 5 uA the preamplifier gain fell to 3.9 at fast_hot and the tail
  margin to 51 mV at slow_cold. With the constant-gm bias both have margin, so any change to kirs_bias must be
  followed by the noise bench at every corner.
- **The tail margin fell to 41 mV at slow devices, 1.08 V and 85 C (noise, crossing, extracted core).** At 85 C the
  constant-gm bias runs about half as much current again as at -20 C, so the pair's gate-source voltage and the
  tail's saturation voltage both grow, while the input common mode stays at 0.65 V. The pair went from 5u to 8u
  (0.5 um long, two fingers), in the schematic and the layout script alike. The margin is now 76.6 mV there, and 124,
  114 and 115 mV at typical, slow_cold and fast_hot. The wider pair also raised the gain from 4.6 to 5.2 and lowered
  the noise estimate from 0.34 to 0.29 mV at typical, and the drawn core still passed DRC and LVS, with a decision
  delay of 0.57 to 1.35 ns.
- **The first immunity decision after the operating point was wrong (immunity, typical, mismatch sample 5).** With
  the 8u pair and the extracted core, sample 5 trips at 6.4 mV, and its first decision of the alternating run came
  out high at 3 mV below that trip point. The other 99 were right, and so was every decision of the other 17 runs.
  That first decision follows the operating point, before the latch and the substrate network have seen a clock
  edge, which is why the trip searches read their second decision. The bench now runs 101 decisions and judges the
  last 100, and sample 5 then reads 0 errors.
- **A 1 kH choke on the noise replica stopped the transient.** It is set large only for the final noise analysis.

## Sampler and DAC

- **The sampler's operating point failed.** With the switches open at t = 0 the top plates float. The bench gives
  `.ic` at the input common mode on both top plates.
- **Control-mode `meas` does not accept v(a,b).** Differences are formed with `let` first.
- **The first DAC drivers were slow.** The pull-up time constant was 0.60 to 0.65 ns at slow_cold, close to the
  0.75 ns budget, because the driver PMOS has only 0.8 V of gate drive with its bulk on vdd. Drivers 1.5 times wider,
  with widths rounded up, give 0.44 ns.
- **The switch was over its top-plate budget.** A 2 fF wire estimate inside kirs_tgate duplicated the routing load that
  kirs_cdac already carries, and the switch showed 15.8 fF at slow_cold. Without it the switch adds 13.9 fF.
- **xmcasc held 1.52 V at turn-off (sampler, fast_hot, 1.05 V input).** xmoff pulled casc to vss faster than xmcasc
  could pull the boosted gate (2.08 V) down, above the 1.5 V that the PDK gives for sg13_lv devices. xmcasc is now 8u
  against 4u for xmoff, so casc drops only as far as the discharge current needs. It now sees at most 1.24 V at
  fast_hot and 1.37 V at slow_cold, where the cascode is weakest.
- **boot_bot went below ground at turn-on.** The new stress case of the sampler bench (a full-scale step, 0.4 V a
  side) showed that before xmfollow lifts boot_bot to the input, the gate charges from the floating bottom plate.
  boot_bot reached -0.39 V at fast_hot and pulled pass_gate with it, so xmhold saw 1.66 V drain-source and xmstart
  1.62 V gate-source. The worst device read 1.59 V at slow_cold. xmreset now has its own drive, release, which rises
  with off but falls slowly through a 0.15u/0.26u NMOS, so boot_bot stays at vss while the gate charges. xmreset is 4u
  wide to hold it there. The largest device voltage is now 1.32, 1.37 and 1.40 V (typical, slow_cold, fast_hot).
- **A slow discharge drive cost 4 to 5 dB of distortion.** The first fix for xmcasc gave xmoff its own slowly rising
  drive. It held xmcasc to 1.30 V, but thd_db fell to -70.6, -74.4 and -71.5 dB (typical, slow_cold, fast_hot). With
  xmoff back on off and a wider cascode, typical read -75.3 dB again, so the slow turn-off was the cause. The design
  as kept gives -74.6, -75.2 and -74.8 dB, against -75.4, -76.9 and -73.9 dB before the change.
- **A long release pull-down spoiled the sampler's operating point at slow_cold.** With 0.15u/1u both gmin and source
  stepping failed and the run stopped. With 0.15u/0.5u the full-scale case converged only through ngspice's transient
  fallback, which signoff flags because a node may be left unsettled. 0.15u/0.26u converges by gmin stepping and still
  holds boot_bot, so it was kept.

## SR latch glitch count

- **An unskewed NAND latch does not glitch at 1 mV.** The delay bench now runs six decisions at 1 mV (below, three
  above, two below) and counts every crossing of comp and compb that the sequence does not call for. We ran it on
  the schematic with a plain NAND latch (all four NAND devices 1u/0.13u) and with the skew reversed (input PMOS
  1.5u/0.13u, input NMOS 0.3u/0.3u), at typical, slow_cold and fast_hot. Both counted 0, with delays of 0.44, 0.81
  and 0.33 ns for the plain latch and 0.48, 0.95 and 0.38 ns for the reversed one. The reason is that the output of
  the StrongARM latch that stays high dips only to 0.62 to 0.65 V at typical (about 0.53 of vdd, read as the low
  point of the larger output in the three hold windows), which no NAND of these sizes followed.
  The count itself was checked on a latch with its cross-coupling cut (feedback gates on vdd), where it found 8
  crossings that the sequence does not call for. The product keeps its skewed latch as planned, although the plain
  latch is 0.2 to 0.3 ns faster on the schematic. The circuit fault of the project is a bias resistor with a slipped
  decimal, caught by input_noise, since the glitch count had no latch slip to catch.

## Convert run settings

- **xtrtol and the print step (convert, three corners, schematic comparator).** We ran the bench with the settings
  as they are (A: `.tran 100p`, trtol cut to 1 by the XSPICE devices), with `xtrtol=7` and `.tran 1n` (B), and with
  `xtrtol=7` and `.tran 100p` (C), each corner in its own run folder on a machine loaded with other runs. All 15
  codes and first_code_error_lsb were identical in all nine runs. The active current agreed within 0.2 % and the
  reference current within 1.1 %, and the power-down current at fast_hot, where its row sits, within 0.1 %. The
  power-down current at typical and slow_cold did not agree: 0.0317, 0.0256 and 0.0243 uA at typical and 0.0168,
  0.0155 and 0.0142 uA at slow_cold (A, B, C). These are tens of nA at corners with no limit, but they are more than
  the 2 % that a setting must hold at every corner, so neither setting was kept. Run times were 33.5, 23 and 15.5
  minutes a corner (A, B, C), A and B side by side on a loaded machine, C on a quieter one.
- **xtrtol and the print step again, extracted comparator.** With the isolation cells in kirs_adc and the extracted
  comparator (before the comparator's wiring was balanced, bridge delay 1.16 ns), we ran A and B once more at the
  three corners, each in its own folder with signoff sim. All 15 codes, first_code_error_lsb, gain_error_pct and
  offset_lsb were identical at every corner. The active current agreed within 0.29 % and the reference current within
  1.1 %. The power-down current, which no row judges in convert any more, agreed within 0.8 % at typical
  (113.1 and 112.2 nA) and 0.2 % at fast_hot, and differed by 5.1 nA at slow_cold (79.6 and 74.4 nA). That meets the
  criterion (identical codes, 2 % on judged figures, 2 % or 10 nA on the other currents), so B is kept. On a machine
  loaded with seven other runs B took about 20 minutes of CPU a corner and A 34 to 40.
- **KLU did not help convert.** The same run with `.options klu` took longer than B (more than 22 CPU minutes at
  typical when it was stopped, against about 20), because device evaluation, not the matrix, takes the time.
- **Trip searches at 100 ps steps.** The offset and immunity searches read only the sign of one decision, and they
  stepped at 20 ps at most. On copies of the decks that signoff wrote (extracted core after the wiring was balanced,
  immunity at typical, offset at typical with mismatch sample 1), 100 ps steps gave the same decision_errors,
  trip_shift_mv, sr_glitches and vsub_bounce_mv in 250 s of CPU against 327 s, and an offset of -2.1387 mV against
  -2.1192 mV, one bisection step of 20 uV, in 52 s against 95 s. The searches now step at 100 ps. The judged run of
  immunity keeps 100 ps and the bounce run of offset 20 ps. A judged run of immunity at 250 ps took 200 s with the
  same figures, but was not kept, because sr_glitches reads crossings off the waveform.

## Comparator layout

- **pSD spacing between PMOS PCells (DRC pSD.b).** Neighbouring PMOS PCells in a row left 0.14 um between their own
  pSD areas, against 0.31 um. Each PMOS row now has one pSD box over the whole row.
- **Unequal clock coupling gave a trip point of 0.77 mV (extracted, typical).** The schematic trips at 0.05 mV. The
  extraction showed clk coupled 0.89 fF to inner_p and 0.05 fF to inner_n, because the clock trunk ran on one side,
  and 0.45 fF to latch_n against 0.25 fF to latch_p, because of the order of the gate tracks in the StrongARM PMOS
  row. Moving the clock trunk alone made it worse (1.69 mV). With the clock track placed between the two crossing
  output tracks, the tail and mirror trunks on the centre line and the power-down line on both sides, the trip
  point is 0.09 mV and the delay 0.78 ns at typical. A 0.2 fF imbalance of clock coupling is worth about 1 mV at the
  input of this latch.
- **The delay bench of the drawn core needs the bias.** Listing kirs_bias with no layout in the analog configuration
  held the row to the schematic, so signoff failed it as not extracted. The delay bench includes kirs_bias itself,
  and now that the bias is drawn, signoff/kirs_comparator.toml lists it with its layout too, so the bench runs on
  both extractions.
- **The halves of a pair saw different neighbours (extracted).** The pair imbalance is the largest difference
  between one half's capacitance to a net and the other half's capacitance to that net's mirror image
  (`rules.imbalance_*_ff`, printed by layout/rules.py on the extraction, which leaves out the floating bodies of
  the load resistors because they drive nothing). Where the two halves' tracks cross, as
  in the second row of a cross-quad or in a cross-coupled latch, they can't share a track level, and the track
  levels were handed out net by net, so a rail often lay beside one half only (inp beside vss, for example).
  Partners now share a level wherever their spans clear, a crossing pair gets two levels of its own with an
  empty level either side, the next crossing of the same pair takes the opposite order, a port with no partner
  leaves on both sides, and each trunk is drawn as long as its mirror image. The StrongARM pair is a cross-quad
  like the preamplifier's. The cell grew from 120.3 to 132.7 um in height. Rule script on the extraction of
  signoff/kirs_comparator.toml, before (5b6f3da) and after (5efa307):

  | Pair | Before, fF | Worst net before | After, fF | Worst net after |
  |---|---|---|---|---|
  | inp, inn | 0.386 | vss (0.481, 0.095) | 0.092 | vss (0.150, 0.058) |
  | amp_p, amp_n | 0.286 | vsub (2.020, 2.306) | 0.028 | inp and inn (0.049, 0.077) |
  | latch_p, latch_n | 0.206 | vsub (1.260, 1.055) | 0.119 | vdd (1.614, 1.733) |
  | inner_p, inner_n | 0.055 | amp_n and amp_p (0.195, 0.250) | 0.051 | vsub (1.258, 1.207) |

  What is left on the latch outputs comes from the PMOS load row, where the clock track lies between the two
  crossing latch tracks and the gate stubs of the upper one pass under it: clk couples 0.469 fF to latch_p and
  0.520 fF to latch_n, and vdd 1.614 and 1.733 fF. Swapping the two tracks swaps the figures. The trip point at
  typical is 0.049 mV and the delay 0.789 ns (delay bench of signoff/kirs_comparator.toml, 5efa307).
- **A transient that stopped early still gave figures.** The delay, offset and immunity decks read the last
  point of each search run and measured whatever the final run had reached, so a run that stopped on "Timestep
  too small" printed figures from a broken waveform. Each transient is now followed by a check of its last time
  point against its stop time, and a short run echoes where it stopped and quits with exit code 1 before any
  figure is printed, as bench/startup.sp does. To show it, copies of the decks that signoff had written for
  runs at typical (47493f0, extracted core) were run with `stop when time > T` just before one `tran`. Note
  that `reset` clears such a stop, so it must come after the deck's own `reset`. signoff's own reader found no
  figure and no error line in any of these logs, and every run exited with 1:

  | Deck | Transient cut | T | Printed |
  |---|---|---|---|
  | delay | first run of the trip search | 10 ns | delay: a transient of the trip search stopped at 1.0002E-08 s |
  | delay | six decisions | 50 ns | delay: the transient of six decisions stopped at 5.0002E-08 s |
  | offset (sample 1) | first run of the trip search | 10 ns | offset: a transient of the trip search stopped at 1.0002E-08 s |
  | offset (sample 1) | bounce | 10 ns | offset: the transient of the bounce stopped at 1.0002E-08 s |
  | immunity | first run of the search with the aggressor running | 10 ns | immunity: a transient of the trip searches stopped at 1.0002E-08 s |
  | immunity | 101 decisions | 500 ns | immunity: the transient of 101 decisions stopped at 5.0001E-07 s |

  The same 50 ns cut of the delay deck without the checks exited with 0 and printed clock_rise_up, comp_up and
  vsub_pp from the broken run.
- **Mismatch samples are not comparable across layouts.** ngspice draws each device's mismatch in netlist order,
  so three more dummies in the extraction give every sample other draws. The offset bench at typical with five
  samples read offsets of 1.49 to 6.44 mV (sigma 2.13 mV) on the layout of 5b6f3da and -5.95 to 2.41 mV
  (sigma 3.39 mV) on that of 47493f0, which is the scatter of five draws and not a shift. Over 30 samples the
  new layout gives a mean of -0.38 mV and a sigma of 3.06 mV (signoff sim, offset, typical, extracted core).

## Drawn leaves

The array, the switch and the bias are drawn by layout/kirs_cdac.py, layout/kirs_tgate.py and layout/kirs_bias.py,
each judged by its own configuration. The figures here come from their extractions (capacitance only) in
`signoff run` and `signoff sim` runs of those configurations, unless a note says otherwise.

- **Sources open on narrow devices (LVS).** Metal1 stubs drawn down from a device's active edge missed the strips
  of narrow PCells (the 0.15 um array drivers and the dogbone xmn4 of the switch), whose strips start 0.02 um
  inside the active area. The stubs now start 0.1 um inside the strip.
- **Short strips and track ends (DRC M1.d, M2.c1).** A via stack on a short drain strip left 0.084 um2 of Metal1,
  and Metal2 tracks that ended at a via's centre missed the end-cap enclosure. Short strips get a pad, and every
  track runs 0.15 to 0.3 um past its last via.
- **The outer columns of the array were light.** With the TopMetal1 sheet ending at the edge of the outer plates,
  the edge units missed the fringe that an inner unit gets from the sheet over its gaps, and the outer columns all
  belong to half 9b, which came out 0.3 LSB light. An overhang of 0.25 um balances it, and 0.3, 0.35, 0.6 and 1.0 um
  gave departures of 0.05, 0.11, 0.36 and 0.70 LSB (weights bench, typical).
- **The dummy ring loaded the top plate.** At the smallest ring offset of 3.45 um the sheet saw 31 fF of the
  grounded ring, and the capacitance that no bit drives was 39.7 fF against the 40 fF row. With the ring 5.3 um out
  it is 27 fF at every corner.
- **The weights bench read the drivers.** At 10 MHz the minimum-size drivers of bits 3 and 4 read about 0.03 LSB
  light at slow_cold. The bench runs at 1 MHz, with 1 Gohm holding the top plate.
- **Stray capacitance took the switch's boost.** The first drawing of the switch gave 142 ohm at slow_cold against
  the 130 ohm row (114 ohm on the schematic). Every fF on gate or boot_top shares the boot capacitor's charge, about
  1.4 to 2 ohm a fF at slow_cold, and an extraction with those capacitances removed gave 108.5 ohm. The devices on
  the boosted gate now sit in one band between the boot_top well and the switch PMOS, with gate and boot_top on the
  tracks nearest the devices, and the boot_top well is strapped on Metal1 with no tracks of its own: 127.3 ohm.
- **Long bias trunks coupled.** Side by side, the nbias and pgate trunks coupled 9.4 fF and kick and pgate 8.4 fF.
  With the vss and vdd trunks between them, both are 4.35 fF. The kick node still carries 22 fF of wiring, about as
  much as its 25 fF capacitor, and start-up stays met because pd_b, to which 8 fF of it couples, rises at release.
- **The off switch fed the input through to the top plate.** With all four leaves extracted, the convert bench at
  typical gave three wrong codes (-0.5 LSB read 510, 1.5 LSB read 514, -2.5 LSB read 508), and runs with only one
  leaf extracted showed that the switch alone did it. The bench moves the input 100 ns before the next sample, in
  the middle of a conversion, and each small level read one code toward the next level. The switch's a and b
  tracks ran side by side below its fingers and coupled 4.69 fF, so a step of 284 mV on each input moved the
  residue by about 0.7 LSB. The input is now joined over the tops of its fingers (2.87 fF, the rest is the fingers'
  own strips), and a cap_cmim of the same value from the other side's input (the port opposite) cancels the
  differential part. A moving input, as any sine near Nyquist, would otherwise have put the same error on every
  conversion.

- **The middle columns' joins load the reference.** Bits 1 to 5 and the two dummies share the two middle columns,
  so six Metal4 tracks of 0.2 um at minimum space run the whole height of the grid under each. Each small half's
  plate couples 14 to 16 fF to its neighbours there, and the bottom plates of one array couple 779 fF to each other
  in all, against 243 fF of fringe to the top plate. The drivers hold every plate, so the weights stay binary
  (0.03 LSB) and the codes right, but every switching event charges that coupling from vref: the reference current
  of convert rose from 8.2 to 15.3 uA at typical (CI). Spreading the middle tracks, or joining the low bits on
  Metal3 along rows, would bring it back down.

## Converter model

- **The weights deck spent most of its time in operating points.** The first cut of model/decks/weights.sp took 80 s
  at typical, because every `.ac` starts a new operating point and each one fell back to gmin stepping. With the
  switches open the top plates float on their leakage and settled at 0.50 V, not 0.65 V, so the preamplifier input
  capacitance was not that of a conversion either. `.options rshunt=1e12` took 3.5 minutes and moved the weights by
  0.1 %. A `.nodeset` on the top plates changed nothing. The deck now holds each top plate at the common mode through
  10 Mohm (145 times the array's reactance at the 10 MHz of the analysis) and uses KLU, which took it to 14 s with the
  same weights to 0.05 %.
- **Probes into the extracted core.** bench/noise.sp names inner nets as in the schematic (xdut.xpreamp.mirror).
  signoff rewrites those names for a plain deck, but the model runs the deck itself, where the extraction is flat and
  the net is xdut.xpreamp_mirror. The model now makes the same rewrite when the netlist holds no kirs_preamp.
- **`compose` with negative values.** `compose polarities values 1 -1 1 -1` gave four values, because ngspice reads
  the list as an expression. The comparator deck composes 1 0 1 0 and maps it to plus and minus one.
- **A preamplifier tail of one copy does not fail SNDR by a safe margin.** With seven of its eight tail copies removed
  (schematic and layout), the model at typical read an input noise of 0.69 mV and an SNDR of 55.996 dB against the
  56 dB row (signoff sim, model bench, typical, no mismatch). A fault that misses its row by 0.004 dB would pass after
  the smallest change elsewhere, so the model's planted fault is a load resistor with a slipped decimal instead.
- **The operating point of a tracking phase can fail.** At slow_cold, mismatch sample 1, the fifth of the twelve
  tracking phases stopped with "Transient op failed, timestep too small" after gmin and source stepping had failed,
  with the top plates held at the previous sample by `.ic`, and the model run failed. The same phase passed when run
  on its own. Each phase is now its own ngspice run, and a phase that fails is run again 3 degrees further on, up to
  three times. The fit takes the phase that was simulated, and a phase that fails three times fails the model run.
- **The transistors convert with about 1 % more gain than the model.** In `make fft` (64 conversions at typical,
  extracted core, bridge delay 1.16 ns) 54 of 64 codes differ from the model's by more than one, by up to 5 codes
  at the peaks, and the difference grows with the input. A straight line through the two sets of codes gives the
  transistors 1.01 % more gain and leaves at most 1.26 codes, so gain is the one mechanism that the model lacks at
  this level of detail. The same difference shows between the convert bench's fitted gain error (3.95 % at typical)
  and the model's (3.02 %). The model's weights are small-signal shares at the common mode, with the comparator in
  reset, while in a conversion the top plates swing by up to 0.4 V a side against junction and gate capacitances
  that depend on voltage, and the comparator is clocked. Not mended: a gain 1 % higher costs the model's reach about
  8 mV (776 mV at typical) and leaves the -1 dBFS tone (713 mV) inside it, and SNDR does not depend on gain.
- **ngspice's notes broke a printed line.** In a whole CI run one model run (typical, mismatch sample 1) failed
  because its weights log read `weight a 6 0.Note: Starting dynamic gmin stepping`: the model sent ngspice's stdout
  and stderr to one file, and a note on the unbuffered stderr landed in the middle of a number. The other 17 model
  runs of that CI run passed (SNDR 58.66 to 59.61 dB). The model now keeps stderr in a file of its own and fails
  on an error in either.
- **A straight delay fit put the metastability rate sixteen orders too low.** tau was fitted on 3 to 100 mV, but the
  delay's slope per e-fold of overdrive still grows towards small overdrives. At slow_cold it is 58, 75, 121, 153 and
  163 ps from 100 mV down to 0.3 mV, so the old fit (tau 84 ps) read a metastability rate of 1.8e-36 (model bench,
  slow_cold, commit 5b6f3da). The comparator deck now also decides at 0.3 mV of each sign, tau is the slope over 0.3,
  1 and 3 mV (158 ps) and t0 the intercept over 10, 30 and 100 mV with that slope. The printed rate is an upper bound
  that carries the delay on below 0.3 mV at the steepest slope seen between neighbouring points, and reads 2.3e-19
  at slow_cold (commit 0e6bda4). Note that at fast_hot the curve bends the other way (46 ps per e-fold at 100 mV, 29
  at 0.3 mV), so there the bound takes its slope from the large overdrives. The line with the small-overdrive slope
  through the large overdrives lies above the measured curve in between, by 11 % at 1 mV at slow_cold and 1.4 % at
  typical.
- **decision_error_rate can't see a comparator that flips.** Near zero residue every decision is a coin toss against
  the comparator noise, so 1.4 to 1.7 % of all decisions differ from the noise-free sign at the three corners, and a flip at
  a large residue changes that share by one in a million. code_error_rate counts the conversions whose code lies more
  than one code from the noise-free code of the same input. It is 0 of 100 000 at typical, slow_cold and fast_hot,
  and one flipped decision at a large residue shows as 1e-5.
- **The weights' INL left out the sampling error.** inl_lsb came from the code edges that the DAC weights give, 0.004
  LSB at typical, while the model adds a level-dependent sampling error to every sample. A code-density test of the
  model's own conversions (2^20 samples of a 4.897 kHz sine at 0.8 V, noise off) reads 0.137 LSB at typical, 0.053 at
  slow_cold and 0.106 at fast_hot (commit 0e6bda4), a cubic bow with its peaks near codes 220 and 800. Note that the
  end codes sit at about 775 mV, beyond the -1 dBFS tone (713 mV) on which the sampling error was fitted. DNL stays
  from the weights, because the sampling error is smooth and the code-density DNL agrees with it to 0.003 LSB.
- **Most of a model run's CPU time can't be cut without moving its figures.** A model run took 422 s of CPU at
  typical, 488 s at slow_cold and 406 s at fast_hot (user time of the model bench on the extracted comparator core,
  commit f4de48e, loaded machine). Commit bffab57 removes repeated work only. A tracking phase gets its phase as a
  `.param` in the deck text, so no `alterparam` and `reset` parse the deck a second time, and it ends at 35.25 ns,
  after the read at 35.2 ns and before the clock's next edge. The comparator's bisection runs end at 22.5 ns, 3.8 ns
  after the edge of the decision they read, which at the steepest slow_cold delay slope still leaves room for an
  overdrive near 1 nV. The weights deck goes straight to gmin stepping (`noopiter`), because the plain Newton start of
  its 20 operating points never converged. Every held sample, the trip point, every delay, the weights, the noise and
  every printed figure came out the same in every digit at typical, slow_cold, fast_hot and slow_cold mismatch samples
  1 and 2. Side by side on the same load at typical, the run took 375 s of CPU before and 332 s after (seconds of each
  part):

  | Part | Before (s) | After (s) |
  |---|---|---|
  | twelve tracking phases | 210 | 182 |
  | comparator deck | 125 | 123 |
  | weights deck | 32 | 20 |
  | noise bench | 7 | 6 |

  The larger cuts move the block results by about as much as the model's own tolerances, because ngspice's steps
  leave numerical noise of that size in them. These were tried on the model's decks at typical (commit f4de48e)
  unless the table says otherwise:

  | Change | CPU saved | Effect |
  |---|---|---|
  | 1 ns print step and `noopiter` in the tracking phases (model bench) | 25 % of a phase | held samples move by up to 8 uV, INL from 0.137 to 0.140 LSB |
  | 200 ps print step in the tracking phases | 17 % of a phase | a held sample moves by 7.3 uV |
  | `noopiter` in the tracking phases | 4 % of a phase | a held sample moves by 8.8 uV |
  | the whole deck with 50 to 200 ps steps, or the bisection with `alter` in place of `reset` | 25 to 70 % of the deck | trip from +0.049 to -0.068 mV, because the decision at exactly zero input flips |
  | eleven bisection steps in place of twelve | one run of twelve | trip moves by 9.8 uV, INL at slow_cold from 0.053 to 0.052 LSB |
  | timed decisions with a 30 or 200 ps cap in place of 20 ps | 14 or 65 % of that run | the delay at 0.3 mV falls by 1.0 or 1.2 % |
  | timed decisions at trtol=3 with a 200 ps cap (model bench) | 30 % of that run | delays move by 0.42 % at typical, 0.25 % at fast_hot, 0.81 % at slow_cold, 0.79 and 1.15 % at slow_cold samples 1 and 2 |
  | KLU in a tracking phase | none | 2.4 times the Newton iterations |
  | a standard-cell include of only the four cells used | none | parse time unchanged |

  Note that today's results are no more exact than the moved ones. A symmetric converter holds exact negatives
  half a turn apart, and at typical the 100 ps step holds 0.686458 and -0.686447 V there, the 1 ns step 0.686451 and
  -0.686451 V. The 20 ps cap of the timed decisions is not converged either, since trtol=1 moves those delays by up
  to 0.9 % at slow_cold sample 2. With the 1 ns step, `noopiter`, eleven bisection steps and trtol=3 together, a run
  at typical took 256 s of CPU (not side by side), so three minutes stays out of reach as long as the figures must
  hold to their printed digits.

## Logic power

The registers of kirs_sar that hold are clock-gated with the kit's sg13g2_lgcp_1 (rtl/kirs_clock_gate.sv, a latch
and an AND in Icarus), 15 gates for 46 flops. Every gate takes the inverted bit clock (a pair's gate through
upper_gate or lower_gate), so its latch is transparent in the high phase just before the falling edge that it
passes, and a gate whose latch held a stale enable through power-down can't pass a wrong first edge.

| Gate | Registers | Open |
|---|---|---|
| hold_gate | pd_meta, pd_sync, hold_count, ready | until ready |
| count_gate | cycle | once ready |
| control_gate | track_end, comp_en, valid | cycles 0, 1, 10 and 11 |
| data_gate | data | cycle 11 |
| upper_gate, lower_gate | the gates of bits 9 to 5 and of bits 4 to 1 | cycles 2 to 6, and 7 to 10 |
| decision[k].gate | bit_one[k], bit_zero[k] | the decision of bit k |

The bit pairs are cleared asynchronously while track_start is high, which puts the DAC lines in the sampling state
at the rising edge of cycle 0, as the mask on the lines did before, so a pair needs one clock edge a conversion.
comp reaches each half of the pairs only during its own cycles. Power-down clears the word as well as reset, because
the logic's supply will be off in power-down.

We estimate the current in two ways. `make logic-power` runs OpenSTA's report_power at the typical library with the
activity of 20 conversions of a gate-level Icarus run. A transistor-level check runs the routed netlist from
flow/gates_spice.py alone in ngspice at typical (tt, 1.2 V, 27 C, 60 MHz clock, random comp), over three
conversions after the 64-cycle hold, without the converter around it. Neither is the power testbench.

| Netlist | OpenSTA power | Transistor level, converting |
|---|---|---|
| before gating (commit 71bc75e) | 264.1 uW (220 uA) | 130.7 uA (design review, L1) |
| one gate per pair, each on its own inverter (commit 92bd5f0) | 107.0 uW (89 uA) | 67.8 uA |
| pairs' gates behind upper_gate and lower_gate, lines without the mask | 98.8 uW (82 uA) | 61.1 uA |
| count gate, comp kept to its half (this commit) | 93.5 uW (78 uA) | 58.3 uA |

Liberty overstates the ungated logic by 1.7 times, and the gated one by only 1.3 to 1.4 times, because the gates
and clock inverters that now dominate are closer to their Liberty figures than the flops are. At transistor level a
gate with the inverter in front of it draws 1.7 uA at 60 MHz while closed, and a clocked sg13g2_dfrbpq_1 with its
inverter about 2 uA.

- **Every falling-edge register had a clock inverter of its own.** The flow's CTS step runs repair_clock_inverters,
  which gives each register behind an inverted clock its own copy, so before gating 46 inverters and a tree of
  sg13g2_buf_4 above them switched in every cycle. The flops drew 170 uW and the clock network 69 uW of the 264 uW.
- **CTS buffered each bit pair's gated clock and balanced the rest against it.** With one gate per pair and the
  stock CTS settings, every gate that clocks two registers got a two-level tree of three sg13g2_buf_4, and CTS put 12
  delay buffers on the ungated branches to match. The slow clock-to-output on ctl_* rose from 1.16 to 1.495 ns against
  the 1.5 ns budget (slack 0.005 ns), and the estimate only fell to 172 uW, 32 uW of it in the delay buffers. The tree
  is now built on clk, hold_clock and data_clock only (`-clk_nets` in flow/config.mk), with sg13g2_buf_2. The net
  names are those of the RTL, so a renamed net stops CTS with an error.
- **A gate on the true clock misses the first edge after power-down.** With the gates' CLK on clk, so that no
  inverter sits in front of them, the latch is transparent in the low phase. When the clock stopped high through a
  power-down, the hold gate kept the enable of before (closed), and the logic bench saw ready one edge late (65
  falling edges against 64). The gates stay on the inverted clock.
- **Skipping the inverter copies made it worse.** With repair_clock_inverters disabled, CTS took the gates as macros
  behind a shared inverter, the slow setup slack fell to -0.16 ns and the estimate rose to 151 uW. Not kept.
- **The second gate level cost the DAC lines 0.17 ns.** Behind upper_gate the slow clock-to-output was 1.559 ns
  (slack -0.059 ns). The mask of the DAC lines by track_start was then redundant with the asynchronous clear, and
  without it the lines come straight from the pairs (1.39 ns).
- **sg13g2_lgcp_1 is on the platform's DONT_USE list.** That only keeps the flow from choosing it. An instance in the
  RTL stays, and OpenSTA times its clock-gating checks.

## Power testbench

- **The whole IP at transistor level is slow to simulate.** About 3300 MOS are evaluated at every Newton iteration
  (the routed logic about 2000 of them), at 34 to 40 ms an iteration on a loaded machine, and the staggered switching
  of the logic and the aggressor after every clock edge takes about 100 accepted time points. The first run, with the
  logic before clock gating (316 cells), had not finished after 60 minutes at typical and was stopped by signoff's
  time-out. A stretch of the first 250 ns (power-up, reset and 14 cycles of the hold, supplies ramped over 2 ns) took
  539 s of CPU as the deck stood (reltol 1e-4, gear, trtol 7), 335 s with trtol 25 and 400 s with trapezoidal
  integration. trtol 25 is kept in the power deck only.
- **trtol 25 against 7, whole power run at typical.** Both runs of the same deck (before the comparator's wiring was
  balanced) gave the same three codes (812, 154 and 514). With trtol 25 the active current read 113.97 uA against
  114.86 uA (0.8 % less), the analog part 60.62 against 60.65 uA, the logic 53.35 against 54.21 uA (1.6 % less) and
  the reference 5.39 against 5.46 uA. The runs took about 46 and 62 minutes of CPU on a loaded machine. Both runs
  lost their power-down figures to a fault of the deck (the stop time was read in the control section, where a
  .param is not seen), so power-down was not compared. That fault is mended with .csparam.
- **reltol 1e-3 stops the run.** With `.options reltol=1e-3` the transient stopped with "Timestep too small ... trouble
  with node vdda" at 2 ns from a power-up at once, and at 21 ns with the supplies ramped over 2 ns. Not kept.
- **Leakage of the always-on cells.** Each kit cell on vddd or vdd leaks about 5 nA at fast_hot in power-down (buf_1,
  and2_1 and or2_1 alike, operating point at ff, 1.32 V, 85 C), so the 38 isolation cells of kirs_adc cost about as
  much as the buffers that they replaced, and the 16 cells of kirs_logic_supply about 0.1 uA. The header itself, 200 um
  of sg13_hv_pmos at 0.45 um, leaks about 2 nA there, against about 0.65 uA for a minimum-length sg13_lv_pmos of the
  same width. A bench of the supply switch alone, with a clocked load, read 0.10 uA in power-down at fast_hot and
  released the logic's pd 2.0 ns (fast_hot) and 4.9 ns (slow_cold) after pd fell, with vddl at 1.21 and 0.81 V.
- **A step onto the uncharged deck stopped the run at slow_cold.** With the comparator's balanced wiring, the power
  run at slow_cold stopped at 4.06 ns with "Timestep too small ... trouble with node vdda", in signoff run of
  signoff/kirs_power.toml and again in a copy that was to stop at 30 ns, after 85 s of CPU. The same copy with the
  supplies ramped over 2 ns, and another with trtol 7, had not stopped after 200 s of CPU, when they were ended. The deck now ramps both supplies over 2 ns, which the logic's reset at
  20 ns follows by far, and keeps trtol 25. With the ramp, the power run at typical (signoff sim of the final deck)
  gave the codes of the whole CI run without it (812, 154, 514) and an active current of 114.41 against 114.42 uA.
  `signoff run signoff/kirs_power.toml` with the ramp ended SIGNOFF PASS at slow_cold: codes 810, 156 and 514, active
  current 89.8 uA (logic 48.0 uA), power-down current 0.0028 uA.

## Wake-up on transistors

The power testbench now starts asleep (pd and rst_n high through the supply ramp) and releases pd at 20 ns, so vddl
rises from 0 V behind the header and the logic comes out of its clear through kirs_logic_supply's release detector.
The figures below are from `signoff sim` of the power and logic_supply benches, or from copies of their run folders
cut short, on the extracted comparator core with the other analog blocks as schematics.

- **The logic's charge drooped vddl by 67 to 103 mV.** The routed logic draws 0.8 to 1.1 pC from vddl at every
  falling edge of clk. Behind 200 um of header (about 129 ohm at slow_cold) and 4 pF, the first release run gave a
  droop of 82 mV at typical while converting, with the DAC lines at 0.88 ns after the falling edge. The logic_supply
  bench, with 0.75 pF switched by an sg13g2_inv_8 in place of the logic, gives 80.6 mV at slow_cold for the same
  switch, and was used to size it:

  | Decoupling | Header | Droop at slow_cold | Release at slow_cold |
  |---|---|---|---|
  | 4 pF | 200 um | 80.6 mV | 4.8 ns |
  | 8 pF | 200 um | 58.4 mV | 7.3 ns |
  | 12 pF | 200 um | 45.8 mV | 9.8 ns |
  | 4 pF | 400 um | 53.0 mV | 4.3 ns |
  | 8 pF | 400 um | 43.5 mV | 5.7 ns |
  | 12 pF | 400 um | 36.4 mV | 7.0 ns |
  | 8 pF | 800 um | 29.7 mV | 6.0 ns |
  | 12 pF | 800 um | 26.8 mV | 6.7 ns |
  | 16 pF | 800 um | 24.2 mV | 7.4 ns |

  A wider header helps as much as more decoupling, because it recharges vddl while the edge current still flows, and
  more decoupling alone makes the release slower. We took 12 pF and 800 um. The header's leakage grows to about 8 nA
  at fast_hot, small against the 0.2 uA budget of the logic side.
- **A soft turn-on of the header was not kept.** Driving the header's gate down through a weak NMOS (1 um by 0.5 um)
  cut the inrush at the release only from 3.3 to 2.6 mA at slow_cold and from 9.5 to 5.2 mA at fast_hot, and delayed
  the logic's release from 6.7 to 10.0 ns at slow_cold, close to the falling edge 13.3 ns after the release, where
  the hold would count one edge more.
- **The release stopped the run with trtol 25.** With the larger switch, the power runs at typical and fast_hot
  stopped at 23.2 and 21.7 ns with "Timestep too small ... trouble with node vdda", as the logic's pd fell, and with
  the first switch the slow_cold run stopped at 3.49 ns, after the supply ramp, while a copy cut to 40 ns passed the
  same point. Copies cut to 60 ns at typical and fast_hot passed with trtol 7 and 10 and stopped with 15, with KLU
  at trtol 25, and with two sizes of the soft turn-on above at one corner or the other, so the stop follows the time
  steps taken rather than one circuit event. The power deck now keeps ngspice's own trtol of 7, which passed every
  cut that was tried (and the 4.06 ns case of the earlier deck), at about 30 % more CPU time than trtol 25.
- **trtol 7 through the release, 25 after it.** Two copies of the power deck at typical, cut to 400 ns, ran the
  same circuit from the same power-up: one with trtol 7 throughout, and one stopped at 60 ns (after the ramp, the
  release at 20 ns and the logic's release a few ns later), set to trtol 25 and resumed. The first 60 ns took about
  250 s of CPU in both. The next 340 ns took 1028 s with trtol 7 and 637 s with 25 (1.6 times less), and neither run
  stopped. Over 100 to 400 ns (the hold) the analog supply current agreed to four digits (39.633 uA) and the logic's
  read 36.06 against 36.54 uA (1.3 % less with 25, as in the whole-run comparison above), and the top plates agreed
  within 2 uV at 390 ns. The power deck now runs this way. In the whole CI run on 43f7d62 its three runs took 69 to 77
  minutes of wall time, against 85 to 103 in the run on 0387e34, with every power row met.
- **The logic's pd fell before its clear had settled.** With the larger switch, the release run at slow_cold
  (trtol 25) gave right codes and the 64 edges, but 30 mid-supply crossings at the arrays' drivers 0.3 to 0.8 ns
  after the logic's pd fell (27.06 ns, vddl at 0.87 V). A copy cut to 40 ns with the logic's nodes saved showed
  why. While vddl rose from 0.2 to 0.87 V (24 to 27 ns) every cell of the logic sat at a fraction of its supply, the
  buffered pd inside the logic at 0.09 V with vddl at 0.41 V, and the b lines at 0.3 V where they should be high. The
  clear reached the flops only at about 28 ns, after the release, through the delay of the logic's own pd path, and
  the b lines rose to vddl at 27.7 to 28 ns, after the isolation had opened. A chain of sg13g2_dlygate4sd3_1 on up_b
  delayed the release by only 0.3 to 0.5 ns a cell and added 16 nA a cell at fast_hot. About 37 fF of cap_cmim on
  up_b, which the detector's weak NMOS discharges, delays it by 2.7 ns at slow_cold and 1.4 ns at fast_hot with no
  leakage, and the logic_supply bench now reads vddl at 99.8 % of vddd where the logic's pd falls (80 % before). The
  row supply_release holds it at 90 % or more.
- **A release through a plain buffer still converted right.** A copy of the power testbench at slow_cold with the
  release detector replaced by an sg13g2_buf_1 of pd (trtol 25, the larger switch, so the same circuit as now but
  for the detector) gave the same codes (509, 880, 514), 64 edges, the same currents within 0.1 %, and a ctl_delay of
  1.389 ns. The logic's pd fell 0.25 ns after pd, with vddl at 0.02 V, so the isolation opened onto an unpowered
  logic: all 18 b lines at the arrays' drivers fell at 20.6 ns and rose again at 27.7 ns, when the logic's outputs
  came up (release_glitches 36), which switches both halves of every array twice. The hold that follows hides it
  from the codes. The logic's flops also came up in a state that counted the hold right in this run, with no clear
  while its supply rose, and nothing in the circuit makes that so. On such a copy the release_glitches row of the
  power testbench and the supply_release row of the logic_supply bench fail, and the power testbench's codes do
  not.

## CI run time

- **Where the whole run's time goes.** One whole `.ci/run` on a clean clone of acd6802 (shared/ beside it, empty
  HOME, 8 cores, up to four copies of power, convert and startup runs beside it in its first 40 minutes) took
  4184 s and 482.4 core-minutes and exited 0. The CI run of the same commit on another 8-core host took 6361 s and
  804.8 core-minutes and failed in signoff/kirs.toml's spec check; the part of its output on record does not name
  the row. The CPU time of each process, read from /proc every 10 s: power 41 to 47 minutes a corner, convert 19
  to 20, the sampler 12 to 13, startup 8 to 10 (three runs in kirs.toml and three in kirs_bias.toml), 18 model runs
  of 4 to 6.6 (86 in all), 18 immunity runs (50 in all) and 30 offset samples of 0.6. Against their time-outs on
  that host, convert took 35 of 60 minutes of wall time, the longest model run 11.8 of 20 and kirs_bias.toml's
  start-up run at slow_cold 17.8 of 30, which a host 1.7 times slower (805 against 482 core-minutes) brings to 58,
  20 and 30. signoff's time-outs are wall-clock, so kirs.toml and kirs_bias.toml now set patience = 2.
- **The sampler ended the run with most cores idle.** signoff starts a configuration's runs in the order of its
  rows, the locked rows first, so the sampler's three runs started 54 minutes in, after the model runs, and were
  the last 14 minutes of the run beside two or three other runs. .ci/run now gives kirs.toml half as many jobs
  again as there are cores, so its later rows start earlier; the power runs keep their raised priority. In the
  whole CI run on 0a72072 (3262 s, 398.5 core-minutes, nothing else running) the sampler's runs started 34 to 37
  minutes in and were still the last ones, ending 52 to 54 minutes in.
- **reltol 1e-3 after the release stops the power run.** Copies of the power run folders at the three corners with
  `option reltol=1e-3` set beside trtol 25 at 60 ns stopped with "Timestep too small ... trouble with node vdda" at
  168 ns (slow_cold) and 484 ns (typical). Not kept.
- **xtrtol 25 in convert.** Copies of the CI run's convert folders with xtrtol 25 in place of 7 gave the same 45
  codes, gain_error_pct, offset_lsb and first_code_error_lsb at the three corners, the active current within
  0.16 % and the reference current within 0.8 %, in 655 to 840 s of CPU against 1116 to 1218 s in the CI run (not
  side by side). The analog core's power-down current, which convert prints and no row judges, moved from 117.5 to
  142.8 nA at typical, from 105.6 to 64.6 nA at slow_cold and from 579.6 to 583.6 nA at fast_hot, so the 10 nA that
  the earlier comparison allowed on such currents is not met at typical and slow_cold, where no power-down row sits.
  The power-down row takes its figure from the power testbench. kirs.toml now sets xtrtol 25.
- **trtol cannot change in the middle of a d_cosim run.** A convert copy that stopped at 1500 ns, set
  `option trtol=25` and resumed printed "Override trtol to 7 for xspice 'A' devices" a second time, and its data
  ended before the first sample at 2475 ns, so every code measure failed.
- **trtol 25 in startup.** Copies at the three corners gave settle_ns 103.452, 121.452 and 92.619 ns (103.452,
  121.286 and 92.619 with 7), the bias current and the ramp ratio within 0.01 %, and a power-down current (no row)
  of 3.98, 0.17 and 164.0 nA (4.09, 0.10 and 164.2), in 247 to 352 s of CPU against 486 to 516 s in the CI run (not
  side by side). bench/startup.sp now sets trtol 25. The six crossings of doc/crossings.md were run before it.
- **trtol 25 in the sampler weakens a stress check.** Copies at the three corners read thd_db -76.66, -75.29 and
  -76.03 dB against -75.17, -74.70 and -75.31, and switch_vds_max_v at slow_cold 1.310 V against 1.368 V: a peak
  read off the waveform drops with longer steps. Not kept.
