# Crossings

The three corners of CI hold process, supply and temperature together: slow devices at 1.08 V and -20 C, fast
devices at 1.32 V and 85 C. The crossings below pull them apart, and each block's shortest bench was run once at
every one of them, outside CI, from crossings/kirs_crossings.toml, by the `signoff sim` runs listed under Runs.
`make crossings` runs the same benches at the same crossings in one `signoff run`. The comparator is the drawn core,
extracted with capacitance only. The bias's startup bench was run again on the drawn bias, extracted the same way.
The sampler and logic-supply figures below come from schematics of kirs_tgate, kirs_cdac and kirs_logic_supply with
estimated wire loads, before the switch and the array were drawn.

| Crossing | Devices | Supply | Temperature | Resistors, capacitors, bipolars |
|---|---|---|---|---|
| slow_cold | ss | 1.08 V | -20 C | wcs |
| fast_hot_low | ff | 1.08 V | 85 C | bcs |
| slow_hot_low | ss | 1.08 V | 85 C | wcs |
| fast_cold_high | ff | 1.32 V | -20 C | bcs |
| slow_devices_fast_passives | ss | 1.08 V | -20 C | bcs |
| fast_devices_slow_passives | ff | 1.32 V | 85 C | wcs |

vddd follows vdd at every crossing, and vref is 0.8 V.

## Comparator (kirs_preamp, kirs_strongarm, kirs_srlatch), delay and noise benches

| Figure | Limit | slow_cold | fast_hot_low | slow_hot_low | fast_cold_high | ss, bcs | ff, wcs |
|---|---|---|---|---|---|---|---|
| delay_1mv_ns | at most 3 | 1.352 | 0.957 | 1.473 | 0.455 | 1.357 | 0.562 |
| sr_glitches | at most 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| trip_mv | | 0.010 | -0.127 | -0.049 | -0.127 | -0.010 | 0.029 |
| noise_mv_rms | at most 0.5 | 0.272 | 0.336 | 0.339 | 0.253 | 0.280 | 0.313 |
| preamp_gain | | 4.96 | 4.59 | 4.58 | 5.85 | 4.82 | 5.37 |
| tail_margin_mv | at least 50 | 113.8 | 113.9 | 76.6 | 165.5 | 95.4 | 145.0 |

The first pass, with an input pair of 5u/0.5u, missed the tail margin at slow devices, 1.08 V and 85 C: 41.3 mV
against 50 (87.2 mV at slow_cold). At 85 C the constant-gm bias runs about half as much current again as at -20 C,
so the pair's gate-source voltage and the tail's saturation voltage both grow, while the input common mode stays at
0.65 V. The pair is now 8u/0.5u, and the table above is from that design. The case is kept as the row tail_margin of
signoff/kirs_crossings.toml, at that crossing alone, so CI runs it. The first pass met every other row of these two
benches, with delays of 0.46 to 1.48 ns and noise of 0.30 to 0.40 mV.

## Bias (kirs_bias), startup bench

| Figure | Limit | slow_cold | fast_hot_low | slow_hot_low | fast_cold_high | ss, bcs | ff, wcs |
|---|---|---|---|---|---|---|---|
| settle_ns | at most 1000 | 121.3 | 98.3 | 123.8 | 87.8 | 103.8 | 107.1 |
| ramp_current_ratio | at least 0.5 | 1.001 | 1.000 | 1.001 | 1.001 | 1.001 | 1.001 |
| bias_current_ua | at least 3.3 | 6.73 | 13.80 | 9.90 | 10.64 | 8.68 | 11.83 |
| pd_current_ua | | 0.0001 | 0.146 | 0.0099 | 0.0041 | 0.0001 | 0.163 |

These are from the drawn bias. Its extraction settles 10 to 15 ns later than the schematic did (111.0, 88.6, 112.5,
80.3, 94.0 and 98.3 ns at the same crossings), because its nets carry their drawn wiring (40 fF on nbias and 36 fF
on pgate, against the 10 and 5 fF estimated before), and its currents are within 0.5 % of the schematic's.

A first pass of this bench, with the StrongARM latch clocked behind the preamplifier, stopped with "Timestep too
small ... trouble with node vdda" at fast_cold_high in the supply-ramp case and at the ff, wcs crossing in the
power-down case, and still printed figures from the broken run. The bench now holds the comparator clock low, as the
converter does while the bias settles, and prints nothing from a transient that stops early (doc/design_notes.md).

## Sampling switch and array (kirs_tgate, kirs_cdac), sampler bench

| Figure | Limit | slow_cold | fast_hot_low | slow_hot_low | fast_cold_high | ss, bcs | ff, wcs |
|---|---|---|---|---|---|---|---|
| thd_db | at most -65 | -74.95 | -75.69 | -77.27 | -73.09 | -73.79 | -76.50 |
| thd_late_db | | -74.90 | -72.55 | -77.25 | -72.98 | -73.73 | -75.56 |
| settle_error_lsb | | 0.0001 | 0.0009 | 0.0003 | 0.0001 | 0.0001 | 0.0009 |
| switch_vds_max_v | at most 1.5 | 1.373 | 1.182 | 1.316 | 1.407 | 1.332 | 1.404 |
| switch_vgs_max_v | at most 1.5 | 1.174 | 1.146 | 1.163 | 1.384 | 1.174 | 1.377 |

The switch keeps every device within 1.5 V at every crossing, with the least margin at fast devices and 1.32 V, where
the bootstrapped gate rises highest. The slow_cold column comes from the sampler run of the whole CI run named in the
README, which is the same corner.

## Logic supply (kirs_logic_supply), logic_supply bench

| Figure | Limit | slow_cold | fast_hot_low | slow_hot_low | fast_cold_high | ss, bcs | ff, wcs |
|---|---|---|---|---|---|---|---|
| release_vddl_share | at least 0.9 | 0.998 | 0.998 | 0.999 | 0.997 | 0.998 | 0.999 |
| release_ns | | 9.42 | 5.96 | 9.67 | 3.65 | 8.52 | 4.92 |
| droop_mv | at most 40 | 26.8 | 28.6 | 26.2 | 34.7 | 26.1 | 36.4 |
| powerdown_ua | at most 0.2 | 0.0003 | 0.068 | 0.0025 | 0.0052 | 0.0003 | 0.084 |
| inrush_ma | | 3.29 | 5.39 | 3.84 | 10.39 | 3.15 | 10.20 |
| ramp_release_vddl_v | | 0.448 | 0.212 | 0.358 | 0.303 | 0.438 | 0.229 |
| ramp_pd_logic_peak_v | | 0.708 | 0.345 | 0.515 | 0.532 | 0.703 | 0.364 |

The switch releases the logic's pd with vddl within 0.4 % of vddd at every crossing, because the release is held
about 2 ns past the detector's trip. The release takes longest at slow devices and 1.08 V (9.7 ns at 85 C), still
within the 13.3 ns from the release of pd at 20 ns to the next falling edge of clk, so the hold's count does not
move. The droop is largest with fast devices at 1.32 V, where the load's charge is largest, and leakage with fast
devices at 85 C. The last two figures are from the supply ramp with pd low that the datasheet rules out, and show
how low vddl is when the logic's pd falls in that case. No row was missed, so no case was added to
signoff/kirs_crossings.toml.

## Runs

Comparator and bias: `signoff sim crossings/kirs_crossings.toml delay noise startup --corner NAME --out
build/crossings_runs/NAME`, one run a crossing, on 2026-12-25, with the drawn core as in signoff/kirs.toml. Each took
about 7 minutes, mostly the startup bench. After the pair was widened, delay and noise were run again in the same
way. The startup bench was not run again then, because its bias sees only the preamplifier's tail, which did not change.
With the bias drawn, `signoff sim crossings/kirs_crossings.toml startup --corner NAME --out build/dev/xs_NAME` ran
once at each crossing on 2026-12-26, three side by side, about 8 minutes a run, on the drawn and extracted bias and
comparator core.
Sampling switch and array: `signoff sim crossings/kirs_crossings.toml sampler --corner NAME --out
build/crossings_sampler/NAME` on the final design, about 10 minutes a run with five side by side.
Logic supply: `signoff sim crossings/kirs_crossings.toml logic_supply --corner NAME --out build/crossings_supply/NAME`
on the final switch (800 um header, 12 pF, the held release), about 2 minutes a run with three side by side.
