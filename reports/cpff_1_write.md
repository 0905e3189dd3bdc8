# cpff_1 write margin at ss_100C_1v60

Written by benches/cpff_1_write_report.py (make write-margin) from 30 mismatch samples of the testbench benches/cpff_1_write.sp on the schematic of cpff_1 (cells/cpff_1/cpff_1.spice) at revision b36795b. The runs came from `signoff sim signoff/ignis.toml cpff_1_write --corner ss_100C_1v60 --samples 30 -j 2 --schematic --out build/write_margin`, with ngspice in its HSPICE compatibility mode (ngbehavior=hsa) and gmin of 1e-15 S. The seed of each sample is that of its deck's seed option.

The testbench holds VGND at 5 % of vdd, gives CK a 0.15 ns edge (20 to 80 %), and writes 0 over a stored 1 and 1 over a stored 0. The margin of a value is the natural sampling pulse (CK rise to the fall of ck_b, both at half vdd) less the shortest pulse that still writes it, which a bisection of the time at which SCB cuts the pulse finds.

| Sample | Seed | Pulse of 0 (ps) | Margin of 0 (ps) | Pulse of 1 (ps) | Margin of 1 (ps) |
|---|---|---|---|---|---|
| 1 | 1 | 178.2 | 51.8 | 154.1 | not written |
| 2 | 2 | 153.9 | 32.1 | 171.0 | 14.2 |
| 3 | 3 | 174.2 | 46.8 | 158.6 | not written |
| 4 | 4 | 158.4 | 34.1 | 180.6 | 32.8 |
| 5 | 5 | 173.3 | 51.4 | 161.4 | 10.2 |
| 6 | 6 | 161.9 | 37.3 | 167.7 | 5.5 |
| 7 | 7 | 165.1 | 47.7 | 171.1 | 8.7 |
| 8 | 8 | 155.7 | 33.4 | 168.7 | 8.7 |
| 9 | 9 | 163.7 | 38.8 | 170.4 | 15.6 |
| 10 | 10 | 163.2 | 44.1 | 166.3 | 14.9 |
| 11 | 11 | 156.2 | 34.7 | 164.0 | 20.9 |
| 12 | 12 | 163.2 | 47.4 | 167.2 | 23.1 |
| 13 | 13 | 160.0 | 37.4 | 160.8 | not written |
| 14 | 14 | 168.5 | 40.6 | 164.7 | not written |
| 15 | 15 | 176.8 | 51.9 | 159.0 | not written |
| 16 | 16 | 165.3 | 41.2 | 162.2 | 9.1 |
| 17 | 17 | 168.8 | 45.4 | 154.6 | not written |
| 18 | 18 | 164.5 | 39.4 | 160.4 | not written |
| 19 | 19 | 166.4 | 41.5 | 169.7 | 11.5 |
| 20 | 20 | 167.6 | 45.8 | 166.5 | 13.7 |
| 21 | 21 | 163.4 | 44.5 | 162.8 | 14.0 |
| 22 | 22 | 164.5 | 38.4 | 157.7 | 10.7 |
| 23 | 23 | 157.5 | 39.3 | 178.3 | 21.3 |
| 24 | 24 | 170.9 | 50.6 | 167.7 | 16.2 |
| 25 | 25 | 176.2 | 51.1 | 159.3 | not written |
| 26 | 26 | 157.3 | 31.1 | 166.8 | not written |
| 27 | 27 | 163.6 | 40.7 | 166.7 | 23.8 |
| 28 | 28 | 161.0 | 38.4 | 161.8 | 14.1 |
| 29 | 29 | 163.1 | 40.7 | 149.4 | not written |
| 30 | 30 | 174.2 | 48.3 | 166.3 | 17.2 |

The natural pulse does not write in 10 of 30 samples: 1 (seed 1), 3 (seed 3), 13 (seed 13), 14 (seed 14), 15 (seed 15), 17 (seed 17), 18 (seed 18), 25 (seed 25), 26 (seed 26), 29 (seed 29). No margin holds there.
