KIRS design review
==================

The plan was reviewed before any circuit was designed, by reviewers who got only the specification and the plan and
worked concrete cases by hand. A second review of the plan, also by reading, added the cases S1 to S4. Each finding is
listed with the fix that went into the design and the test or run that now covers it. Figures for these runs are in the
results table of the README.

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
     - convert ``gain_error_pct`` (row gain_error). The model rows ``reach_mv`` and ``sndr_db`` wait for the model.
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
     - sampler ``thd_db`` (row sampler_thd)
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
     - Bridge output delay of 0.4 ns in the convert bench.
     - convert at slow_cold. The flow's slack waits for the flow.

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
       (``first_code_error_lsb``, row first_conversion)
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
