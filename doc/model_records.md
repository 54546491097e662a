# Model records

These records come from model/kirs_model.py (`make records`) on the block results of the 18 model runs of one whole CI run (commit 1229f03, 2026-12-26). The block results are simulations of the extracted comparator core and of the schematic switch, array and bias at each corner. Comparator noise is an estimate from .noise. The sampling error was measured at -1 dBFS near Nyquist and is applied as a polynomial in level and slope, so figures far from that tone extrapolate it.

## SNDR against amplitude

Near-Nyquist tone (8191 cycles in 16384 samples).

| Run | -40 dBFS | -30 dBFS | -20 dBFS | -12 dBFS | -6 dBFS | -3 dBFS | -2 dBFS | -1 dBFS | -0.5 dBFS | -0.2 dBFS | 0 dBFS |
|---|---|---|---|---|---|---|---|---|---|---|---|
| fast_hot | 20.1 | 30.6 | 40.5 | 48.2 | 54.3 | 57.3 | 58.3 | 59.3 | 59.6 | 54.7 | 39.9 |
| fast_hot_sample_1 | 20.3 | 30.5 | 40.4 | 48.2 | 54.0 | 57.2 | 58.2 | 59.0 | 59.5 | 54.0 | 39.8 |
| fast_hot_sample_2 | 20.1 | 30.1 | 40.1 | 48.2 | 54.2 | 57.1 | 58.2 | 59.2 | 59.7 | 53.9 | 39.9 |
| fast_hot_sample_3 | 20.2 | 30.4 | 40.3 | 48.2 | 53.7 | 56.6 | 57.7 | 58.7 | 59.2 | 52.8 | 39.7 |
| fast_hot_sample_4 | 20.5 | 30.3 | 40.3 | 48.2 | 53.9 | 56.9 | 58.0 | 58.9 | 59.4 | 51.0 | 39.5 |
| fast_hot_sample_5 | 19.8 | 30.0 | 40.1 | 47.8 | 53.9 | 57.0 | 57.6 | 58.7 | 59.1 | 49.1 | 39.2 |
| slow_cold | 20.5 | 31.1 | 40.9 | 48.7 | 54.8 | 57.8 | 58.7 | 59.6 | 60.1 | 55.0 | 39.9 |
| slow_cold_sample_1 | 21.0 | 30.4 | 40.6 | 48.7 | 54.6 | 57.5 | 58.6 | 59.5 | 59.9 | 53.8 | 39.9 |
| slow_cold_sample_2 | 20.0 | 30.9 | 40.8 | 48.5 | 54.6 | 57.6 | 58.5 | 59.4 | 59.9 | 54.6 | 40.0 |
| slow_cold_sample_3 | 20.8 | 30.4 | 40.6 | 48.5 | 54.1 | 57.0 | 58.2 | 59.2 | 59.7 | 53.5 | 39.8 |
| slow_cold_sample_4 | 20.9 | 30.8 | 40.7 | 48.6 | 54.5 | 57.4 | 58.3 | 59.3 | 59.7 | 51.2 | 39.6 |
| slow_cold_sample_5 | 20.2 | 30.6 | 40.6 | 48.2 | 54.4 | 57.4 | 58.1 | 59.1 | 59.6 | 49.2 | 39.2 |
| typical | 20.4 | 30.9 | 40.7 | 48.5 | 54.6 | 57.6 | 58.5 | 59.4 | 59.9 | 54.8 | 39.9 |
| typical_sample_1 | 20.5 | 30.5 | 40.6 | 48.5 | 54.3 | 57.4 | 58.4 | 59.3 | 59.7 | 53.9 | 39.8 |
| typical_sample_2 | 19.9 | 30.6 | 40.6 | 48.4 | 54.4 | 57.4 | 58.4 | 59.3 | 59.8 | 54.2 | 39.9 |
| typical_sample_3 | 20.5 | 30.3 | 40.5 | 48.3 | 54.0 | 56.8 | 57.9 | 58.9 | 59.4 | 53.2 | 39.8 |
| typical_sample_4 | 20.7 | 30.6 | 40.5 | 48.4 | 54.2 | 57.1 | 58.2 | 59.1 | 59.6 | 51.1 | 39.5 |
| typical_sample_5 | 20.2 | 30.3 | 40.3 | 48.1 | 54.2 | 57.2 | 57.8 | 58.8 | 59.2 | 49.2 | 39.2 |

## SNDR against input frequency

Tone at -1 dBFS of 0.8 V.

| Run | 0.019 MHz | 0.156 MHz | 0.625 MHz | 1.250 MHz | 1.875 MHz | 2.187 MHz | 2.500 MHz |
|---|---|---|---|---|---|---|---|
| fast_hot | 59.2 | 59.2 | 59.3 | 59.2 | 59.2 | 59.2 | 59.3 |
| fast_hot_sample_1 | 59.1 | 59.1 | 59.0 | 59.1 | 59.1 | 59.1 | 59.0 |
| fast_hot_sample_2 | 59.2 | 59.2 | 59.1 | 59.1 | 59.1 | 59.1 | 59.2 |
| fast_hot_sample_3 | 58.6 | 58.7 | 58.7 | 58.7 | 58.7 | 58.6 | 58.7 |
| fast_hot_sample_4 | 59.0 | 58.9 | 58.9 | 58.9 | 58.9 | 58.9 | 58.9 |
| fast_hot_sample_5 | 58.7 | 58.6 | 58.6 | 58.6 | 58.5 | 58.6 | 58.7 |
| slow_cold | 59.7 | 59.7 | 59.7 | 59.7 | 59.7 | 59.7 | 59.6 |
| slow_cold_sample_1 | 59.7 | 59.6 | 59.6 | 59.6 | 59.6 | 59.6 | 59.5 |
| slow_cold_sample_2 | 59.6 | 59.5 | 59.5 | 59.5 | 59.5 | 59.5 | 59.4 |
| slow_cold_sample_3 | 59.2 | 59.2 | 59.2 | 59.2 | 59.2 | 59.2 | 59.2 |
| slow_cold_sample_4 | 59.5 | 59.3 | 59.4 | 59.4 | 59.4 | 59.3 | 59.3 |
| slow_cold_sample_5 | 59.2 | 59.2 | 59.1 | 59.2 | 59.1 | 59.2 | 59.1 |
| typical | 59.4 | 59.4 | 59.5 | 59.4 | 59.5 | 59.4 | 59.4 |
| typical_sample_1 | 59.3 | 59.3 | 59.3 | 59.3 | 59.3 | 59.3 | 59.3 |
| typical_sample_2 | 59.4 | 59.3 | 59.3 | 59.3 | 59.3 | 59.4 | 59.3 |
| typical_sample_3 | 58.9 | 58.9 | 58.9 | 58.9 | 58.9 | 58.9 | 58.9 |
| typical_sample_4 | 59.2 | 59.1 | 59.1 | 59.1 | 59.1 | 59.2 | 59.1 |
| typical_sample_5 | 58.8 | 58.8 | 58.8 | 58.8 | 58.7 | 58.8 | 58.8 |

## Linearity

DNL and end-point INL over codes 1 to 1022, from the measured bit weights with noise off.

| Run | Largest DNL (LSB) | Largest INL (LSB) | Missing codes | Reach (mV) | Gain error (%) |
|---|---|---|---|---|---|
| fast_hot | 0.004 | 0.004 | 0 | 775.6 | 3.15 |
| fast_hot_sample_1 | 0.146 | 0.137 | 0 | 774.2 | 3.15 |
| fast_hot_sample_2 | 0.154 | 0.178 | 0 | 774.0 | 3.15 |
| fast_hot_sample_3 | 0.213 | 0.248 | 0 | 772.4 | 3.16 |
| fast_hot_sample_4 | 0.164 | 0.236 | 0 | 771.1 | 3.14 |
| fast_hot_sample_5 | 0.318 | 0.307 | 0 | 768.8 | 3.16 |
| slow_cold | 0.003 | 0.004 | 0 | 777.3 | 2.92 |
| slow_cold_sample_1 | 0.142 | 0.136 | 0 | 775.1 | 2.92 |
| slow_cold_sample_2 | 0.157 | 0.180 | 0 | 776.0 | 2.92 |
| slow_cold_sample_3 | 0.212 | 0.245 | 0 | 774.7 | 2.93 |
| slow_cold_sample_4 | 0.162 | 0.234 | 0 | 772.7 | 2.92 |
| slow_cold_sample_5 | 0.317 | 0.305 | 0 | 770.4 | 2.93 |
| typical | 0.003 | 0.004 | 0 | 776.5 | 3.02 |
| typical_sample_1 | 0.145 | 0.136 | 0 | 774.8 | 3.02 |
| typical_sample_2 | 0.156 | 0.179 | 0 | 775.2 | 3.02 |
| typical_sample_3 | 0.213 | 0.246 | 0 | 773.8 | 3.03 |
| typical_sample_4 | 0.163 | 0.236 | 0 | 772.0 | 3.02 |
| typical_sample_5 | 0.318 | 0.306 | 0 | 769.8 | 3.03 |

## Decision delay against overdrive

Worse polarity, from the comparator block run of each model run (extracted core).

| Run | 1 mV | 3 mV | 10 mV | 30 mV | 100 mV | t0 (ps) | tau (ps) |
|---|---|---|---|---|---|---|---|
| fast_hot | 0.571 | 0.535 | 0.494 | 0.449 | 0.393 | 396 | 40.6 |
| fast_hot_sample_1 | 0.568 | 0.534 | 0.494 | 0.454 | 0.405 | 408 | 36.6 |
| fast_hot_sample_2 | 0.537 | 0.501 | 0.461 | 0.421 | 0.373 | 375 | 36.6 |
| fast_hot_sample_3 | 0.535 | 0.503 | 0.465 | 0.427 | 0.382 | 384 | 34.5 |
| fast_hot_sample_4 | 0.589 | 0.551 | 0.508 | 0.462 | 0.404 | 407 | 42.1 |
| fast_hot_sample_5 | 0.591 | 0.552 | 0.507 | 0.457 | 0.395 | 399 | 45.0 |
| slow_cold | 1.353 | 1.185 | 1.039 | 0.957 | 0.886 | 869 | 84.4 |
| slow_cold_sample_1 | 1.415 | 1.250 | 1.102 | 1.023 | 0.965 | 943 | 80.6 |
| slow_cold_sample_2 | 1.287 | 1.123 | 0.977 | 0.895 | 0.836 | 815 | 81.1 |
| slow_cold_sample_3 | 1.348 | 1.170 | 1.016 | 0.931 | 0.876 | 852 | 83.2 |
| slow_cold_sample_4 | 1.381 | 1.213 | 1.067 | 0.983 | 0.912 | 895 | 85.1 |
| slow_cold_sample_5 | 1.353 | 1.189 | 1.045 | 0.962 | 0.880 | 866 | 87.1 |
| typical | 0.759 | 0.707 | 0.650 | 0.598 | 0.541 | 541 | 47.4 |
| typical_sample_1 | 0.783 | 0.728 | 0.670 | 0.621 | 0.573 | 570 | 44.1 |
| typical_sample_2 | 0.722 | 0.667 | 0.611 | 0.562 | 0.514 | 511 | 43.9 |
| typical_sample_3 | 0.736 | 0.681 | 0.625 | 0.577 | 0.533 | 530 | 42.6 |
| typical_sample_4 | 0.781 | 0.727 | 0.668 | 0.614 | 0.556 | 556 | 48.6 |
| typical_sample_5 | 0.776 | 0.721 | 0.661 | 0.603 | 0.538 | 539 | 52.4 |
