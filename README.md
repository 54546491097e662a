# KIRS

KIRS is a 10-bit, 5 MS/s fully differential SAR converter on IHP SG13G2, built from 1.2 V sg13_lv devices. It serves
the sensor channels of a wearable health monitor that sits beside a busy processor and radio, and it sleeps between
sensor bursts. Its comparator keeps its decisions while digital logic switches on the same clock edge. The defence is
balance: both halves of the signal path are drawn and loaded alike, so supply, ground and substrate bounce arrive as
common mode, and every testbench carries a lumped substrate network driven by 64 switching kit inverters.

```
 vinp --[100 ohm]--> kirs_tgate --> top_p ==+== kirs_cdac (P) <== ctl_pa/pb[9:1]
                                            |
                                      kirs_preamp --> kirs_strongarm --> kirs_srlatch --> comp --> kirs_sar
                                            |   ^ nbias        ^ clk_comp = clk AND comp_en
 vinn --[100 ohm]--> kirs_tgate --> top_n ==+== kirs_cdac (N) <== ctl_na/nb[9:1]
                                        kirs_bias (pd) --> nbias
```

A conversion takes 12 cycles of the 60 MHz bit clock. The inputs are tracked for 25 ns onto the top plates of two
1024-unit cap_cmim arrays (about 2.2 pF a side). Each array is split in two halves per bit, so every decision moves
one top plate down and the other up by the same step, and the comparator input stays at the 0.65 V input common mode
for the whole conversion. Full scale is 0.8 V differential, and one LSB is 1.5625 mV.

## Results

Every figure below comes from the schematic (SPICE netlists of the blocks, no layout drawn or extracted yet), from one
whole `signoff run signoff/kirs.toml` made by `.ci/run` on a clean clone on 2026-12-25 (signoff 1.6c, 1648 s for the
spec check on 8 cores). The verdict of that run is SIGNOFF OPEN: every row with a bench is met, and the rows in
signoff/pending, whose parts are not built yet, are not measured. Nothing here comes from the model or from an
extracted layout.

| Row | Figure | Limit | typical | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|---|
| decision_delay | delay.delay_1mv_ns | at most 3 ns | 0.624 | 1.121 | 0.478 | met (schematic) |
| decision_delay_stretch | delay.delay_1mv_ns | at most 1.5 ns (stretch) | 0.624 | 1.121 | 0.478 | met (schematic) |
| offset_sigma | offset.offset_mv | sigma at most 5 mV | 3.67 (30 samples) | not run | not run | met (schematic) |
| input_noise | noise.noise_mv_rms | at most 0.5 mV rms | 0.383 | 0.358 | 0.422 | met (schematic) |
| immunity | immunity.decision_errors | at most 0 errors | 0 | 0 | 0 | met (schematic) |
| function_typical | convert.wrong_codes | at most 0 codes | 0 | not run | not run | met (schematic) |
| function_corners (DR7) | convert.wrong_codes | at most 0 codes | 0 | 0 | 0 | met (schematic) |
| first_conversion | convert.first_code_error_lsb | at most 1 LSB | 0 | 0 | 0 | met (schematic) |
| active_current | convert.active_current_ua | at most 350 uA | 58.4 | (39.4) | (86.3) | met (schematic) |
| powerdown_current (DR2) | convert.powerdown_current_ua | at most 1.0 uA | (0.032) | (0.017) | 0.507 | met (schematic) |
| bias_startup | startup.settle_ns | at most 1000 ns | 94.3 | 111.0 | 84.1 | met (schematic) |
| sndr | model.sndr_db | at least 56 dB | | | | pending: the model is not built |
| model_delay_agreement | model.delay_agreement_pct | at most 20 % | | | | pending: the model is not built |
| model_dnl, model_error_rate, model_metastability_rate | model.* | stretch, no limit | | | | not measured: the model is not built |
| logic_bench | logic.failures | at most 0 | | | | pending: not built |
| logic_reset | logic_reset.unknown_outputs | at most 0 | | | | pending: not built |
| logic_slack_slow, logic_slack_fast | flow.slack_*_ns | at least 0 ns | | | | pending: the flow is not built |
| logic_route_violations | flow.route_violations | at most 0 | | | | pending: the flow is not built |

Rows of the project's own configuration, for the findings of the design review (doc/design_review.rst):

| Row | Figure | Limit | typical | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|---|
| gain_error (DR1) | convert.gain_error_pct | at most 5 % | 3.27 | 2.84 | 3.69 | met (schematic) |
| sampler_thd (DR4) | sampler.thd_db | at most -65 dB | -74.6 | -75.2 | -74.8 | met (schematic), see below |
| tail_margin (DR5) | noise.tail_margin_mv | at least 50 mV | 92.3 | 87.2 | 76.0 | met (schematic) |
| sr_glitches (DR6) | delay.sr_glitches | at most 0 events | 0 | 0 | 0 | met (schematic), see below |
| bias_ramp (DR8) | startup.ramp_current_ratio | at least 0.5 | 1.000 | 1.000 | 1.000 | met (schematic) |
| bias_floor | startup.bias_current_ua | at least 3.3 uA | 10.12 | 6.72 | 15.18 | met (schematic), see below |
| switch_vds | sampler.switch_vds_max_v | at most 1.5 V | 1.32 | 1.37 | 1.40 | met (schematic), see below |
| switch_vgs | sampler.switch_vgs_max_v | at most 1.5 V | 1.27 | 1.17 | 1.37 | met (schematic), see below |
| immunity_mismatch (S2) | immunity.decision_errors | at most 0 errors, 5 seeds | 0 | 0 | 0 | met (schematic) |

The rows bias_floor, switch_vds and switch_vgs were added after that run, together with a change to kirs_tgate that
keeps every switch device within the 1.5 V that the PDK gives for sg13_lv (doc/design_notes.md). Their figures, and
those of sampler_thd, come from `signoff sim signoff/kirs.toml startup` and `... sampler` runs of the schematic at
each corner on 2026-12-25. The startup runs gave the same settle_ns as the table above.

Figures in brackets are measured by the same runs at corners where the specification gives no limit. The power-down
row is judged at fast_hot alone, as the specification gives it, and the active current at typical alone. Other
figures of the same runs: the sampler's settling error (DR3, DR9) is at most 0.0008 LSB and its distortion read just before the
last comparator edge is -74.6, -75.2 and -74.2 dB (from the later sampler runs); the preamplifier gain is 4.6, 4.3 and 4.7; the bias current is
10.1, 6.7 and 15.2 uA (typical, slow_cold, fast_hot). The sr_glitches row can't fail by construction in this first
cut, because q and qb are buffered by inverters from opposite halves of the latch; doc/design_review.rst says so.

The convert bench took 22 to 23 minutes a corner in that run (all three corners in parallel with the other benches),
with the logic in d_cosim, against the plan's budget of 8 minutes a corner; so the whole spec check took 27.5 minutes
against the plan's 25. Making the convert bench faster is open work.

## Blocks

| Block | File | Function |
|---|---|---|
| kirs_bias | spice/kirs_bias.sp | Constant-gm beta multiplier on an rppd resistor, start-up leg, power-down |
| kirs_tgate | spice/kirs_tgate.sp | Bootstrapped CMOS sampling switch with its own driver |
| kirs_cdac | spice/kirs_cdac.sp | One side of the split binary array with its bottom-plate drivers, generated by spice/gen_cdac.py |
| kirs_preamp | spice/kirs_preamp.sp | Resistively loaded NMOS preamplifier that isolates the array from kickback |
| kirs_strongarm | spice/kirs_strongarm.sp | StrongARM latch |
| kirs_srlatch | spice/kirs_srlatch.sp | NAND SR latch with inputs skewed low |
| kirs_comparator | spice/kirs_comparator.sp | Preamplifier, StrongARM latch and SR latch |
| kirs_adc | spice/kirs_adc.sp | The converter with its kit interface cells (clock gate, buffers) |
| kirs_sar | rtl/kirs_sar.sv | Conversion control, run in ngspice through d_cosim (bench/kirs_sar_cosim.sv, bench/sar_cosim.inc) |

The testbenches are plain ngspice decks in bench/, and bench/substrate.sp holds the substrate, supply and aggressor
network. Measurements that ngspice's `meas` can't make are small Python scripts in meas/, with their tests in tests/.

## Set-up

The project needs ngspice 45, Icarus Verilog, Python 3 with pytest, the IHP SG13G2 kit under `PDK_ROOT`,
and `signoff`, the sign-off command installed on the design machines. Only a run of `signoff run` whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in
signoff/pending.

The main job converts the fifteen levels of the convert testbench at the typical corner and prints the codes:

    make convert

The tests of the measurement scripts:

    make test

The whole sign-off, as CI runs it, is `make signoff` (or `.ci/run`, which also installs what it uses).
