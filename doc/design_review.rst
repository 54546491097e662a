KIRS design review
==================

The plan was reviewed before any circuit was designed, by reviewers who got only the specification and the plan and
worked concrete cases by hand. A second review of the plan, also by reading, added the cases S1 to S4. The first cut
was then reviewed as built (R1 to R9), and the plans for the drawn core and the model were read against signoff's rules
and the run times of the first cut (P1 to P8). The landed design and the plan beyond the specification gave L1 to L6
and B1 to B7, and the landed power work W1 to W5. Each finding is listed with the fix that went into the design and
the test or run that now covers it. Figures for these runs are in the results table of the README.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - Top-plate parasitics attenuate every DAC step but not the sampled input, so the reach is 0.8 V/(1 + Cp/Cdac).
       A -0.5 dBFS tone clips once Cp/Cdac passes 5.9 %.
     - fatal
     - Cp budget of 4 % (90 fF a side). The SNDR tone sits at -1 dBFS. The fitted gain of the convert bench is held.
     - convert ``gain_error_pct`` (row gain_error), model ``reach_mv``, ``sndr_db`` and ``sndr_half_dbfs_db`` (row sndr)
   * - DR2
     - Power-down that only grounds nbias leaves the start-up leg fighting it, about 100 uA at fast_hot. A long tail at
       zero gate voltage leaks near 1 uA.
     - serious
     - pd disables the start-up leg and pulls both gate lines to their rails. A short-channel switch in series with the
       preamplifier tail opens in power-down.
     - convert ``powerdown_current_ua`` at fast_hot, startup ``pd_current_ua`` and ``settle_ns``
   * - DR3
     - At slow_cold the switch thresholds add up to more than the supply, so near mid-scale the switch has no overdrive.
     - serious
     - The NMOS gate is bootstrapped to about vdd above the input, beside a plain PMOS. Its on-resistance is 57 to
       115 ohm over 0.25 to 1.05 V at the three corners (transient sweep with a test current, outside CI).
     - sampler ``settle_error_lsb`` at every corner
   * - DR4
     - Sampling distortion had no budget. A switch at 350 ohm in its weak zone gives about -55 dBc near Nyquist.
     - serious
     - Distortion budget of -65 dBc near Nyquist, and a sampler bench.
     - sampler ``thd_db`` (row sampler_thd), and the model's sampling error from its own tracking phases (row sndr)
   * - DR5
     - A minimum-length input pair at 0.65 V common mode pushes the tail into triode at slow_cold.
     - serious
     - Pair channel of 0.3 um or more in moderate inversion, tail margin printed.
     - noise ``tail_margin_mv`` (row tail_margin)
   * - DR6
     - Both StrongARM outputs dip together before they separate, and a plain NAND latch flips on the dip.
     - serious
     - SR latch inputs skewed low, to 0.34 to 0.39 of vdd. The delay bench starts the latch in the opposite state and
       times the last crossing. The outputs are inverters from the opposite halves, so q and qb can't be high together
       and the row can't fail by construction (see doc/design_notes.md).
     - delay and immunity ``sr_glitches`` (row sr_glitches)
   * - DR7
     - A wide code tolerance passed a converter with its three lowest bits dead.
     - serious
     - Levels at 0.5, 1.5, 2.5 and 4.5 LSB of each sign, a least-squares line, bounds on its gain and offset, and eight
       different codes for the eight small levels.
     - convert ``wrong_codes`` (rows function_typical and function_corners), and tests/test_convert_codes.py
   * - DR8
     - A start-up time taken from the start of a 10 us supply ramp reads about 8000 ns for any design.
     - minor
     - The ramp case is timed from the end of the ramp, and the current at the end of the ramp must exceed half its
       final value.
     - startup ``settle_ns`` and ``ramp_current_ratio`` (row bias_ramp)
   * - DR9
     - The acquisition time constant left out the DAC drivers.
     - minor
     - The sampler bench loads the switch with kirs_cdac and its drivers.
     - sampler ``settle_error_lsb``
   * - DR10
     - d_cosim hid the logic's clock-to-output delay on the falling-edge path.
     - minor
     - Bridge output delay in the convert bench, now the flow's slow clock-to-output of 1.37 ns (P7).
     - convert at slow_cold, flow ``slack_slow_ns`` (row logic_slack_slow)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - pd rises and the clock stops in the same cycle. A logic that samples pd only on the clock never sees it, keeps
       sample high through the sleep and resumes without the bias hold.
     - serious
     - pd clears the conversion state asynchronously and restarts the hold count. Its release is synchronised to clk.
     - convert enters power-down during a sampling phase with the clock stopped at once, then wakes
       (``first_code_error_lsb``, row first_conversion). The logic bench asserts pd in both phases of each of
       the 12 cycles, with the clock running and with it stopped at once, and checks the hold and the first
       conversion after each release (``logic.failures``, row logic_bench)
   * - S2
     - Immunity without mismatch cancels the bounce almost exactly, so it passes whatever the real rejection.
     - serious
     - Immunity is also run with five fixed mismatch seeds at every corner.
     - row immunity_mismatch
   * - S3
     - Samples read while the switch still tracks miss charge injection, feedthrough and coupling after it opens.
     - serious
     - The sampler reads the top plates after the switch has opened, before the first and the last comparator edges.
     - sampler ``thd_db`` and ``thd_late_db``
   * - S4
     - The wires between the three comparator blocks are in no layout, so the extracted rows run on pieces joined by
       ideal nodes.
     - serious
     - The layout script is to place and route the three blocks as one kirs_comparator cell, checked and extracted whole.
     - not built yet: listed under the layout in signoff/pending

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - sr_glitches counted q and qb both high, which the output inverters make impossible. A NAND half that flips on
       the common dip of both StrongARM outputs shows as both low, or as comp moving when it should hold.
     - serious
     - The delay bench runs six decisions at 1 mV (below, three above, two below) and counts every crossing of comp
       and compb that the sequence does not call for. The immunity bench counts the same over its 100 decisions. An
       unskewed NAND latch and one with its skew reversed both passed at all three corners, because the output that
       holds dips only to about 0.53 of vdd at 1 mV (doc/design_notes.md). The count was shown to fail on a latch
       with its cross-coupling cut.
     - delay ``sr_glitches`` (row sr_glitches) at every corner, immunity ``sr_glitches``
   * - R2
     - The convert levels left data bits 3 to 5 equal in every expected code, so a swap of data[4] and data[3] passed.
     - serious
     - The six large levels give codes 911, 147, 598, 342, 801 and 168, in which every pair of neighbouring bits
       takes both orders. Each sits 0.1 LSB inside its code, so a change of one code leaves the line by more than one.
     - tests/test_convert_codes.py, one case for every data bit stuck at 0 and at 1 and every adjacent swap (all 29
       fail the judge as they must)
   * - R3
     - A bias core that never starts reads settle_ns 0 and ramp_current_ratio 1.
     - serious
     - A floor on the bias current at every corner.
     - startup ``bias_current_ua`` (row bias_floor), and one run outside CI with the start-up leg removed
   * - R4
     - At fast_hot with a 1.05 V input, xmcasc of kirs_tgate held 1.53 V for 11 ps at turn-off, over the kit's 1.5 V.
     - minor
     - xmcasc is twice as wide as xmoff, so casc holds while the boosted gate falls. The new full-scale case also
       showed boot_bot pulled to -0.39 V at turn-on (1.66 V across xmhold), so xmreset has its own drive that falls
       slowly and holds boot_bot at vss while the gate charges.
     - sampler ``switch_vds_max_v`` and ``switch_vgs_max_v`` at full-scale input (rows switch_vds, switch_vgs)
   * - R5
     - The bit-9 drivers of kirs_cdac were single 10.5 um fingers, outside the model's 0.15 to 10 um.
     - minor
     - Two fingers of 5.25 um, written by spice/gen_cdac.py.
     - tests/test_generated.py
   * - R6
     - trip_shift_mv came from a search confined to 2 mV about the still trip point.
     - minor
     - Both immunity searches cover 40 mV either side, and a trip point on the edge of a search stops the run with
       no figure. The delay bench does the same.
     - immunity ``trip_shift_mv``
   * - R7
     - On a fresh machine ``make test`` failed for want of pytest.
     - serious
     - ``make test`` makes its own virtual environment under build/ and installs pytest there. .ci/run calls it.
     - .ci/run on a clean clone with an empty HOME
   * - R8
     - The convert bench took 22 to 26 minutes a corner, because ngspice cuts trtol to 1 when XSPICE devices are
       present.
     - minor
     - See the note on run settings in doc/design_notes.md, where both settings were run at all three corners.
     - convert at every corner, both settings
   * - R9
     - The reference current was not measured.
     - minor
     - convert prints ``reference_current_ua``, the mean current of vref over the fifteen conversions.
     - convert

Plans for the drawn core and the model
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - Listing kirs_comparator in place of its children stops signoff, and benches that place the children directly
       fail with an unknown subcircuit.
     - fatal
     - kirs_comparator has a [[cell]] whose schematic lists its own file and its children's. startup and sampler place
       kirs_comparator.
     - every configuration in CI
   * - P2
     - The analog configuration lists only kirs_comparator, so the delay bench can't find kirs_bias.
     - serious
     - The delay testbench includes kirs_bias itself. Listing kirs_bias with an empty layout key held the row to the
       schematic (doc/design_notes.md).
     - signoff/kirs_comparator.toml in CI
   * - P3
     - A fault on a long bench reruns it at every corner and overruns CI.
     - serious
     - Each planted fault aims at a short bench: the bias resistor fault at the noise bench (seconds a run), the guard
       ring fault at LVS.
     - faults check in CI
   * - P4
     - A crossing kept as a corner of kirs.toml would run every row there, convert included.
     - serious
     - The crossings have their own configuration outside signoff/, run by ``make crossings``. The one case that
       missed a row (tail_margin at slow devices, 1.08 V and 85 C) was mended by a wider input pair and is kept in
       signoff/kirs_crossings.toml with that corner and the noise bench alone.
     - doc/crossings.md, signoff/kirs_crossings.toml in CI
   * - P5
     - [spice] options apply to every corner, so a faster setting can't be kept at some corners only.
     - moderate
     - A setting is kept only if all 15 codes and first_conversion are identical at all three corners and the
       currents agree within 2 %.
     - convert at three corners, both settings (doc/design_notes.md)
   * - P6
     - A model run that repeats the 6.64 us sampler transient takes 13 to 25 minutes, and 15 to 18 of them overrun CI.
       A transient can't resolve the mismatch of one unit at reltol 1e-4.
     - fatal
     - The model's sampling error comes from twelve single tracking phases of 37 ns (444 ns in all), each started from
       the previous conversion's sample. The bit weights come from .ac with vref as the only source, one half of one
       bit at a time, on the mismatch netlist with the switch, comparator and wire loads attached.
     - model bench, about 3 minutes a run at typical (README)
   * - P7
     - ctl_* can't be held to 0.6 ns after the falling edge at the slow library, because the clock inverter, the tree,
       the flop and the port buffer take about 1 ns with the derate.
     - serious
     - The flow holds ctl_* to 1.5 ns after the falling edge, which the DAC settling allows at typical and fast_hot.
       At slow_cold the b halves of bits 3 and 4 are still settling at the next decision. The convert testbench's
       bridge delay is the flow's slow clock-to-output, 1.37 ns since the clock gating.
     - flow ``slack_slow_ns`` (row logic_slack_slow), convert at slow_cold
   * - P8
     - With a regeneration constant near 50 ps and about 8 ns to resolve, no decision of a million is metastable, so
       a counted rate is 0 by construction. 64 transistor conversions can't resolve a 1 dB difference in SNDR.
     - serious
     - The metastability rate is the density of the comparator input near zero times the width of the input that
       resolves too late. The model converts the transistor run's own sampled inputs, and the two are compared code by
       code.
     - model tests (counted against computed rate with a large tau), ``make fft`` (doc/model_vs_transistors.md)

The landed design and the plan beyond the specification
-------------------------------------------------------

With every row of the specification met, the landed design was read again as a whole (L1 to L6), and the plan for the
logic's current, the drawn leaves and the offset trim was read against it (B1 to B7). The routed logic was simulated
at transistor level on its own, and the model's own conversions were put through a sine fit and a code-density test.
B1 and B5 belong to the offset trim, which is not built yet, and stay open in signoff/pending with it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - The current rows left kirs_sar out, because it ran as RTL. The routed logic at transistor level drew 3.34 uA in
       power-down at fast_hot, against the 1 uA row, and 130.7 uA while converting at typical, with every flop clocked
       in every cycle.
     - fatal
     - The power testbench runs the routed kirs_sar as kit cells with its extracted net capacitance, driving kirs_adc,
       and the current rows take its figures. The logic's supply is switched off in power-down behind a thick-oxide
       header (kirs_logic_supply), the lines into kirs_adc and the logic's outputs are clamped while pd is high, and
       the registers that hold are clock-gated with sg13g2_lgcp_1.
     - power ``active_current_ua``, ``powerdown_current_ua``, ``logic_current_ua``, ``logic_powerdown_ua`` and
       ``wrong_codes`` (rows active_current, powerdown_current, logic_current, logic_powerdown, power_function)
   * - L2
     - tau was fitted on 3 to 100 mV, where the delay curve still bends. At slow_cold the fit missed the 1 mV delay by
       7 % and put the metastability rate sixteen orders too low.
     - serious
     - tau is the slope over 0.3, 1 and 3 mV, and t0 the intercept over 10, 30 and 100 mV. The metastability rate is an
       upper bound that extends the delay below 0.3 mV at the steepest measured slope. The agreement at 1 mV is
       printed at every corner.
     - model ``delay_agreement_pct`` (row model_delay_agreement), ``tau_steepest_ps``, ``metastability_rate``, and the
       model test with a bending delay curve
   * - L3
     - decision_error_rate counts every decision whose sign differs from the noise-free input, about 0.015 at every
       corner, and would not move for a comparator that flips under bounce.
     - serious
     - The figure stays as the specification names it, and is described as the comparator noise at work near zero
       residue. code_error_rate counts conversions more than one code from the noise-free code.
     - model ``code_error_rate``, and the model test with one flipped decision at a large residue
   * - L4
     - The comparator's wiring was not mirrored everywhere (inp and inn coupled 0.481 and 0.095 fF to vss), and the
       StrongARM pair was an A A B B row.
     - minor
     - Mirror pairs share a track level, crossing pairs take two levels of their own, and the StrongARM pair is a
       cross-quad over two rows. The rule bench prints the extracted coupling imbalance of each differential pair,
       whose worst case fell from 0.386 to 0.119 fF (latch_p and latch_n to vdd).
     - rules bench of signoff/kirs_comparator.toml, delay and immunity rows
   * - L5
     - A transient of the immunity deck that stopped early still gave figures, computed from the broken runs.
     - minor
     - The delay, offset and immunity decks check that every transient reached its stop time and print nothing
       otherwise, as startup and power do.
     - a copy of each deck with its transient cut short printed nothing (doc/design_notes.md)
   * - L6
     - inl_lsb came from the code edges of the weights and left out the sampling error that the same model adds, 0.004
       against 0.137 LSB from a code-density test at typical.
     - minor
     - inl_lsb comes from a code-density test (IEEE Std 1241) of 2^20 model conversions of a slow sine, noise off. The
       weights' figure is still printed as inl_weights_lsb.
     - model ``inl_lsb``, and the model test with a known bow
   * - B1
     - Six trim bits can't give both a step of 0.5 mV and a range of 14 mV at every corner, because the step follows
       I_ref R_L/A, which spans 1.78 times over the corners.
     - serious
     - trim[6:0] with 64 as no correction.
     - not built yet: the trim bench at three corners (signoff/pending)
   * - B2
     - Counting the logic only in the active current leaves its leakage out of the power-down row, and a trim held
       through power-down keeps the logic's supply on.
     - serious
     - The logic's supply is off in power-down and nothing is retained: data reads 0 after a release. A trim, when it
       is built, is found again after every release.
     - power ``logic_powerdown_ua`` (row logic_powerdown), logic bench (data cleared by pd)
   * - B3
     - A gate copy of the logic inside convert would multiply its transistors by about 7 and its run time with them.
     - serious
     - The gate-level logic has its own short power testbench, and convert keeps the RTL in d_cosim. xtrtol=25 and a
       1 ns print step are kept in convert after comparisons at three corners.
     - convert at three corners with both settings (doc/design_notes.md), whole CI time in the README
   * - B4
     - TopMetal1 straps can't be split on the unit pitch, and Metal5 joins under one sheet would grow the low bits'
       weights by 1.5 units.
     - serious
     - Joins on Metal4 under each unit's own plate, gathered on Metal3 below the grid, and the sheet stopped 5 um
       inside the dummy ring.
     - weights bench of signoff/kirs_cdac.toml on the extracted array (rows binary_departure and
       top_plate_undriven), gain_error on every bench with the four extractions
   * - B5
     - At slow_cold the short switch's NMOS is off at 0.65 V, so the first trim votes would still see the last
       sample.
     - serious
     - A fixed wait after short closes, and the calibration shown on transistors at slow_cold.
     - not built yet: calibration runs at typical and slow_cold (signoff/pending)
   * - B6
     - Power-down during a calibration would keep a half-searched trim.
     - minor
     - Search in a shadow register, load trim at the end, recalibrate after every release.
     - not built yet: logic bench with pd and rst_n through every vote (signoff/pending)
   * - B7
     - Gating data, the hold count and the synchroniser alone leaves 27 flops clocked, about 49 uA before the clock
       tree, against a budget of 40 uA.
     - minor
     - A logic budget of 60 uA at typical, with each bit's pair of registers gated outside its decision too.
     - power ``logic_current_ua`` (row logic_current)

The landed power work
---------------------

The power testbench, the switched logic supply with its release detector and clamps, the isolation in kirs_adc and
the clock-gated kirs_sar were read again with small decks of kirs_logic_supply beside the reading. No limit changed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - W1
     - The power testbench's code threshold was half of the supply's first point on its ramp, a few millivolts, so a
       data line stuck anywhere above it read as 1. Its three levels were judged against the gain range, and with
       the slow_cold codes 7 of the 20 stuck-at faults of the data lines and 13 of the 45 swaps still passed.
     - serious
     - The threshold is half of the settled digital supply. The levels are -2.5 LSB (code 509) and 2.5 LSB (514),
       which give every data line both values and are judged to one code, and 0.557 V, judged against the gain range.
       Of the 65 faults, 19, 18 and 23 still pass on the codes of typical, slow_cold and fast_hot (882, 880 and 885
       at 0.557 V), all of them moves that the judge can't see. data0 stuck at either value moves the small codes
       by one. The swaps that pass exchange two lines that are equal in both 509 and 514 (two of bits 0 and 2 to 8,
       or bits 1 and 9) and either equal in the large code or moving it within its band of 860 to 905. Each is
       listed in tests/test_power_codes.py.
     - test_power_codes.py applies every stuck-at fault and every swap to the codes of each corner and compares
       what passes with its list
   * - W2
     - At slow_cold the header was 129 ohm, and the logic's 0.8 pC at each falling edge drooped vddl by 67 to
       103 mV over the corners, which slows a path like the DAC lines' by about 15 % at slow_cold, against 0.128 ns
       of slack in the flow.
     - serious
     - The power testbench times every DAC line and comp_en from the falling edge of clk at kirs_adc's pins
       (ctl_delay_ns, at most 1.5 ns, the flow's budget) and prints vddl's lowest point while converting. The header
       is 800 um and vddl has 12 pF, which brings vddl's lowest point while converting to 32, 25 and 42 mV below vddd at typical, slow_cold and
       fast_hot, and the DAC lines' delay to 0.85, 1.37 and 0.59 ns.
     - power ``ctl_delay_ns`` (row ctl_delay) at three corners, logic_supply ``droop_mv`` (row supply_droop)
   * - W3
     - No transistor run released pd. The power testbench woke from rst_n with pd low, and a release detector
       replaced by a buffer of pd passed every row.
     - serious
     - The power testbench powers up with pd and rst_n high and releases pd at 20 ns, so vddl rises from 0 V behind
       the header and the logic wakes through the detector into its clear. It prints the edges from the release to
       ready, vddl where the logic's pd falls, and the delay of that fall. The run found the logic's pd falling
       before the logic's clear had settled at slow_cold, and the detector now holds it about 2 ns longer
       (doc/design_notes.md). A copy with the detector replaced by a buffer was run once at slow_cold.
     - power ``wake_edges`` (row wake_edges, exactly 64) and wrong_codes at three corners, logic_supply
       ``release_vddl_share`` (row supply_release), the copy in doc/design_notes.md
   * - W4
     - kirs_adc's isolation opened on the raw pd, 2 to 5 ns before the logic's supply was up, so the 18 b lines
       passed as 0 V and switched both halves of every array twice.
     - minor
     - The isolation takes the logic's delayed pd (port pd_logic of kirs_adc).
     - power ``release_glitches`` (row release_glitches, crossings at the arrays' drivers from the release to the
       first sample) at three corners, 36 on the copy with the buffer
   * - W5
     - On a 10 us ramp of vddd with pd low, the detector lets the logic's pd fall with vddl near 0.34 V at
       slow_cold, below the flops' threshold, so pd does not clear the logic at power-up.
     - minor
     - The datasheet asks for pd high or rst_n low while vddd ramps up, and the power testbench powers up that way.
     - logic_supply ``ramp_release_vddl_v`` and ``ramp_pd_logic_peak_v`` at three corners
