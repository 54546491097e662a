# Crossings

CI judges KIRS at three corners, and each pairs its process with the supply and temperature that make it worse:
typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -20 C, wcs passives) and fast_hot (ff, 1.32 V, 85 C, bcs
passives). A block can still fail where the specification's ranges cross the other way, for example slow devices at
85 C, or fast devices with slow resistors. We run each block's shortest bench once at those crossings, outside CI,
with `make crossings`. It runs crossings/kirs_crossings.toml, which holds the corners below, the four benches and the
rows that they feed, with the same limits as signoff/kirs.limits.toml and signoff/kirs.toml.

| Crossing | Process | vdd and vddd | Temperature | res, cap, hbt | vref |
|---|---|---|---|---|---|
| slow_cold | ss | 1.08 V | -20 C | wcs | 0.8 V |
| fast_hot_low | ff | 1.08 V | 85 C | bcs | 0.8 V |
| slow_hot_low | ss | 1.08 V | 85 C | wcs | 0.8 V |
| fast_cold_high | ff | 1.32 V | -20 C | bcs | 0.8 V |
| slow_devices_fast_passives | ss | 1.08 V | -20 C | bcs | 0.8 V |
| fast_devices_slow_passives | ff | 1.32 V | 85 C | wcs | 0.8 V |

| Block | Bench | Time a corner |
|---|---|---|
| kirs_bias | startup | 4.7 to 4.9 min |
| kirs_tgate, kirs_cdac | sampler | 6.5 to 7.5 min |
| kirs_preamp | noise | 2 to 4 s |
| kirs_strongarm, kirs_srlatch | delay | 45 to 58 s |

A whole `make crossings` takes about 26 minutes on three cores.

## Results

Every figure below comes from the schematic (the SPICE netlists of the blocks with estimated wire loads). The
startup, noise and delay figures come from one `make crossings` run on 2026-12-25 at commit 43418ea. The sampler
figures come from `signoff sim crossings/kirs_crossings.toml sampler --corner NAME` at each crossing on 2026-12-25 at
commit 4e01afc, which changed only kirs_tgate, a block that the other three benches do not contain. A figure in bold
misses its row. The delay bench is the one in this tree at those commits.

### kirs_bias, startup bench

| Figure | Row | slow_cold | fast_hot_low | slow_hot_low | fast_cold_high | slow_devices_fast_passives | fast_devices_slow_passives |
|---|---|---|---|---|---|---|---|
| settle_ns | at most 1000 | 111.0 | 88.62 | 112.5 | 80.29 | 93.79 | 98.45 |
| settle_pd_ns |  | 111.0 | 88.62 | 112.5 | 80.29 | 93.79 | 98.45 |
| settle_ramp_ns |  | 0 | 0 | 0 | 0 | 0 | 0 |
| bias_current_ua | at least 3.3 | 6.716 | 13.75 | 9.864 | 10.62 | 8.653 | 11.80 |
| ramp_current_ratio | at least 0.5 | 1.000 | 0.9998 | 0.9997 | 1.000 | 0.9997 | 1.000 |
| pd_current_ua |  | -0.0043 | 0.1227 | 0.0079 | -0.0026 | 5.2e-05 | 0.1320 |
| vsub_bounce_mv |  | 12.46 | 13.14 | 12.44 | 17.42 | 12.61 | 16.60 |

### kirs_tgate and kirs_cdac, sampler bench

| Figure | Row | slow_cold | fast_hot_low | slow_hot_low | fast_cold_high | slow_devices_fast_passives | fast_devices_slow_passives |
|---|---|---|---|---|---|---|---|
| thd_db | at most -65 | -75.16 | -75.38 | -77.02 | -73.60 | -74.00 | -76.00 |
| thd_late_db |  | -75.16 | -72.79 | -76.97 | -73.56 | -73.95 | -75.43 |
| settle_error_lsb |  | 0.0001 | 0.0008 | 0.0002 | 0.0001 | 0.0001 | 0.0008 |
| switch_vds_max_v | at most 1.5 | 1.373 | 1.182 | 1.316 | 1.407 | 1.332 | 1.404 |
| switch_vgs_max_v | at most 1.5 | 1.174 | 1.146 | 1.163 | 1.384 | 1.174 | 1.377 |
| vsub_bounce_mv |  | 14.84 | 17.47 | 15.47 | 23.04 | 14.67 | 22.33 |

### kirs_preamp, noise bench

| Figure | Row | slow_cold | fast_hot_low | slow_hot_low | fast_cold_high | slow_devices_fast_passives | fast_devices_slow_passives |
|---|---|---|---|---|---|---|---|
| noise_mv_rms | at most 0.5 | 0.3580 | 0.4420 | 0.4383 | 0.3382 | 0.3806 | 0.3978 |
| preamp_noise_mv_rms |  | 0.3501 | 0.4295 | 0.4270 | 0.3300 | 0.3727 | 0.3859 |
| latch_noise_mv_rms |  | 0.0747 | 0.1045 | 0.0990 | 0.0743 | 0.0771 | 0.0967 |
| preamp_gain |  | 4.314 | 4.156 | 4.094 | 5.094 | 4.176 | 4.822 |
| tail_margin_mv | at least 50 | 87.20 | 77.31 | **41.33 (missed)** | 136.5 | 67.33 | 108.2 |
| integration_ps |  | 200.0 | 216.8 | 303.6 | 72.63 | 206.1 | 107.4 |
| vsub_bounce_mv |  | 4.658 | 3.009 | 3.623 | 6.404 | 4.504 | 4.924 |

### kirs_strongarm and kirs_srlatch, delay bench

| Figure | Row | slow_cold | fast_hot_low | slow_hot_low | fast_cold_high | slow_devices_fast_passives | fast_devices_slow_passives |
|---|---|---|---|---|---|---|---|
| delay_1mv_ns | at most 3 | 1.121 | 0.7890 | 1.192 | 0.3773 | 1.114 | 0.4768 |
| trip_mv |  | 0.0488 | -0.0098 | -0.0293 | 0.0684 | 0.0488 | -0.0098 |
| sr_glitches | at most 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| vsub_bounce_mv |  | 9.189 | 7.515 | 7.809 | 13.52 | 9.033 | 11.67 |

## Findings

Every row holds at every crossing except one. The preamplifier's tail margin is 41.3 mV at slow_hot_low, against
the 50 mV of the row tail_margin. At 85 C the constant-gm bias gives more current (9.86 uA of bias supply current
against 6.72 uA at slow_cold), and the slow input pair needs more gate-source voltage to carry it, so the tail's
drain sits lower at the same 0.65 V input common mode. kirs_preamp is not mended yet, so this case stands open, and
no row for it is in signoff/ yet.

Two failures of the benches were met on the way and are mended (doc/design_notes.md has both):
- The startup bench stopped with "timestep too small ... trouble with node vdda" at fast_cold_high (supply-ramp case,
  at 8.6 us) and at fast_devices_slow_passives (power-down case, at 0.72 us), and still printed settle_ns = 3000 and
  ramp_current_ratio = 0. An exactly balanced StrongARM latch in the bench was the cause. The latch outputs now carry
  unequal wire loads, and the deck prints nothing from a transient that stops early.
- In the first `make crossings` run the sampler's full-scale case at slow_cold converged only through ngspice's
  transient fallback, because of a long pull-down in kirs_tgate. A shorter device fixed it. Its sampler figures
  differ from those above by at most 0.32 dB of thd_db and 0.015 V of device voltage, and met every row.
