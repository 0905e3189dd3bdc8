# cpff_1 write margin at ss_100C_1v60

Written by benches/cpff_1_write_report.py (make write-margin) from 30 mismatch samples of the testbench benches/cpff_1_write.sp on the extracted layout of cpff_1 at revision 4598f8e. The runs came from `signoff sim signoff/ignis.toml cpff_1_write --corner ss_100C_1v60 --samples 30 -j 2 --out build/write_margin`, with ngspice in its HSPICE compatibility mode (ngbehavior=hsa) and gmin of 1e-15 S. The seed of each sample is that of its deck's seed option.

The testbench holds VGND at 5 % of vdd, gives CK a 0.15 ns edge (20 to 80 %), and writes 0 over a stored 1 and 1 over a stored 0. The margin of a value is the natural sampling pulse (CK rise to the fall of ck_b, both at half vdd) less the shortest pulse that still writes it, which a bisection of the time at which SCB cuts the pulse finds.

| Sample | Seed | Pulse of 0 (ps) | Margin of 0 (ps) | Pulse of 1 (ps) | Margin of 1 (ps) |
|---|---|---|---|---|---|
| 1 | 1 | 291.7 | 125.3 | 312.2 | 87.7 |
| 2 | 2 | 319.9 | 145.3 | 296.7 | 69.0 |
| 3 | 3 | 302.6 | 125.7 | 317.1 | 84.9 |
| 4 | 4 | 310.2 | 134.1 | 292.2 | 67.2 |
| 5 | 5 | 320.5 | 143.4 | 290.0 | 63.1 |
| 6 | 6 | 316.9 | 139.8 | 314.3 | 83.0 |
| 7 | 7 | 328.6 | 151.5 | 298.1 | 67.6 |
| 8 | 8 | 316.7 | 141.5 | 318.4 | 82.5 |
| 9 | 9 | 303.6 | 126.1 | 306.2 | 83.4 |
| 10 | 10 | 321.6 | 149.8 | 305.3 | 75.9 |
| 11 | 11 | 310.2 | 127.6 | 294.4 | 66.4 |
| 12 | 12 | 291.7 | 106.3 | 301.1 | 71.9 |
| 13 | 13 | 291.2 | 109.7 | 316.5 | 79.6 |
| 14 | 14 | 314.0 | 133.7 | 302.8 | 83.2 |
| 15 | 15 | 304.9 | 119.2 | 286.5 | 57.4 |
| 16 | 16 | 307.3 | 133.0 | 287.1 | 64.1 |
| 17 | 17 | 308.5 | 129.8 | 310.7 | 81.8 |
| 18 | 18 | 314.9 | 137.4 | 312.1 | 75.2 |
| 19 | 19 | 299.7 | 103.5 | 300.8 | 67.9 |
| 20 | 20 | 306.6 | 128.5 | 287.8 | 58.4 |
| 21 | 21 | 302.2 | 113.6 | 303.5 | 65.4 |
| 22 | 22 | 316.0 | 132.9 | 298.5 | 88.5 |
| 23 | 23 | 295.0 | 112.6 | 301.7 | 67.4 |
| 24 | 24 | 288.8 | 103.6 | 284.4 | 54.8 |
| 25 | 25 | 300.1 | 122.5 | 297.7 | 70.9 |
| 26 | 26 | 317.9 | 136.6 | 297.0 | 75.9 |
| 27 | 27 | 306.5 | 128.7 | 305.8 | 80.7 |
| 28 | 28 | 307.8 | 129.8 | 287.3 | 52.4 |
| 29 | 29 | 308.9 | 131.0 | 320.3 | 92.2 |
| 30 | 30 | 317.3 | 155.2 | 287.2 | 55.8 |

The least margin is 52.4 ps, the write of 1 in sample 28 (seed 28).
