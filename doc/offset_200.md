# Comparator offset over 200 mismatch samples

Written by make offset-200: the offset testbench at typical, extracted comparator core, schematic bias.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| trip point of the comparator before trim, mismatch samples at the typical corner | at most 5 | 3.2585 | mV | typical, sigma of 200 samples | 3.2585 | 3.2585 | met on the schematic |
