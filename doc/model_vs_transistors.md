# Model against transistors, code by code

The fft testbench (bench/fft.sp) converts 64 samples of a tone with 31 cycles in them, at -1 dBFS of 0.8 V, through the whole converter on transistors at the typical corner: kirs_adc with the extracted comparator core and kirs_sar in d_cosim. The same tone values and slopes at the instants where the switches opened were then converted by model/kirs_model.py with its noise off, on the block results of a model run at the same corner. `make fft` makes this page.

Transistor run: build/fft/spec/fft/typical/run.log. Model parameters: build/fft_model/spec/model/typical/parameters.json.

Largest difference 5 codes, 54 codes more than one apart, mean difference -0.03 codes (model less transistor). A straight line through the two sets of codes gives the transistors a gain +1.01 % from the model's, and leaves at most 1.26 codes. SNDR over the 64 codes: transistors 58.4 dB, model 60.5 dB. With 64 conversions the two SNDR figures scatter by about 1 dB, so the codes are compared one by one, and a code more than one away points to a mechanism that the model lacks.

| Conversion | Input (mV) | Slope (V/us) | Transistors | Model | Difference |
|---|---|---|---|---|---|
| 1 | -687.72 | -2.86 | 55 | 59 | +4 |
| 2 | 665.97 | 3.88 | 953 | 949 | -4 |
| 3 | -637.84 | -4.85 | 89 | 93 | +4 |
| 4 | 603.48 | 5.78 | 911 | 907 | -4 |
| 5 | -563.35 | -6.65 | 139 | 142 | +3 |
| 6 | 517.88 | 7.46 | 854 | 851 | -3 |
| 7 | -467.26 | -8.20 | 203 | 206 | +3 |
| 8 | 412.31 | 8.85 | 783 | 781 | -2 |
| 9 | -353.31 | -9.42 | 279 | 281 | +2 |
| 10 | 290.90 | 9.91 | 703 | 701 | -2 |
| 11 | -225.70 | -10.29 | 364 | 365 | +1 |
| 12 | 158.32 | 10.58 | 614 | 613 | -1 |
| 13 | -89.41 | -10.76 | 455 | 455 | +0 |
| 14 | 19.65 | 10.85 | 522 | 522 | +0 |
| 15 | 50.31 | -10.82 | 548 | 547 | -1 |
| 16 | -119.78 | 10.70 | 428 | 430 | +2 |
| 17 | 188.10 | -10.47 | 640 | 638 | -2 |
| 18 | -254.60 | 10.13 | 339 | 341 | +2 |
| 19 | 318.66 | -9.71 | 727 | 724 | -3 |
| 20 | -379.64 | 9.18 | 256 | 259 | +3 |
| 21 | 436.97 | -8.57 | 805 | 801 | -4 |
| 22 | -490.09 | 7.88 | 183 | 187 | +4 |
| 23 | 538.49 | -7.11 | 872 | 868 | -4 |
| 24 | -581.71 | 6.27 | 123 | 127 | +4 |
| 25 | 619.32 | -5.38 | 925 | 920 | -5 |
| 26 | -650.97 | 4.43 | 78 | 82 | +4 |
| 27 | 676.35 | -3.43 | 962 | 957 | -5 |
| 28 | -695.21 | 2.41 | 49 | 53 | +4 |
| 29 | 707.38 | -1.36 | 982 | 977 | -5 |
| 30 | -712.74 | 0.30 | 38 | 42 | +4 |
| 31 | 711.24 | 0.76 | 984 | 979 | -5 |
| 32 | -702.88 | -1.82 | 45 | 49 | +4 |
| 33 | 687.78 | 2.86 | 968 | 963 | -5 |
| 34 | -666.04 | -3.87 | 70 | 74 | +4 |
| 35 | 637.89 | 4.85 | 934 | 930 | -4 |
| 36 | -603.59 | -5.78 | 112 | 116 | +4 |
| 37 | 563.49 | 6.65 | 884 | 881 | -3 |
| 38 | -517.95 | -7.46 | 169 | 172 | +3 |
| 39 | 467.43 | 8.19 | 820 | 817 | -3 |
| 40 | -412.40 | -8.85 | 239 | 242 | +3 |
| 41 | 353.40 | 9.42 | 744 | 742 | -2 |
| 42 | -291.00 | -9.91 | 320 | 322 | +2 |
| 43 | 225.80 | 10.29 | 659 | 658 | -1 |
| 44 | -158.42 | -10.58 | 409 | 410 | +1 |
| 45 | 89.52 | 10.76 | 568 | 568 | +0 |
| 46 | -20.30 | -10.85 | 501 | 501 | +0 |
| 47 | -49.66 | 10.82 | 475 | 476 | +1 |
| 48 | 119.14 | -10.70 | 595 | 593 | -2 |
| 49 | -187.47 | 10.47 | 383 | 385 | +2 |
| 50 | 253.99 | -10.14 | 684 | 681 | -3 |
| 51 | -318.07 | 9.71 | 297 | 300 | +3 |
| 52 | 380.01 | -9.18 | 767 | 764 | -3 |
| 53 | -436.46 | 8.58 | 218 | 222 | +4 |
| 54 | 489.62 | -7.89 | 840 | 836 | -4 |
| 55 | -538.06 | 7.12 | 151 | 155 | +4 |
| 56 | 581.96 | -6.27 | 900 | 896 | -4 |
| 57 | -619.00 | 5.38 | 98 | 103 | +5 |
| 58 | 650.70 | -4.44 | 945 | 941 | -4 |
| 59 | -676.14 | 3.44 | 61 | 66 | +5 |
| 60 | 695.07 | -2.42 | 974 | 970 | -4 |
| 61 | -707.30 | 1.37 | 41 | 46 | +5 |
| 62 | 712.72 | -0.31 | 985 | 981 | -4 |
| 63 | -711.28 | -0.76 | 39 | 43 | +4 |
| 64 | 702.99 | 1.81 | 978 | 974 | -4 |
