# cpff_1 write margin at ss_100C_1v60

Written by benches/cpff_1_write_report.py (make write-margin) from 30 mismatch samples of the testbench benches/cpff_1_write.sp on the extracted layout of cpff_1 at revision 28dd4df. The runs came from `signoff sim signoff/ignis.toml cpff_1_write --corner ss_100C_1v60 --samples 30 -j 2 --out build/write_margin`, with ngspice in its HSPICE compatibility mode (ngbehavior=hsa) and gmin of 1e-15 S. The seed of each sample is that of its deck's seed option.

The testbench holds VGND at 5 % of vdd, gives CK a 0.15 ns edge (20 to 80 %), and writes 0 over a stored 1 and 1 over a stored 0. The margin of a value is the natural sampling pulse (CK rise to the fall of ck_b, both at half vdd) less the shortest pulse that still writes it, which a bisection of the time at which SCB cuts the pulse finds.

| Sample | Seed | Pulse of 0 (ps) | Margin of 0 (ps) | Pulse of 1 (ps) | Margin of 1 (ps) |
|---|---|---|---|---|---|
| 1 | 1 | 304.4 | 122.9 | 298.3 | 69.5 |
| 2 | 2 | 292.5 | 109.4 | 283.0 | 51.3 |
| 3 | 3 | 336.3 | 152.6 | 315.0 | 86.4 |
| 4 | 4 | 303.5 | 122.5 | 299.6 | 69.2 |
| 5 | 5 | 306.5 | 127.7 | 296.0 | 61.4 |
| 6 | 6 | 307.2 | 136.8 | 300.9 | 68.5 |
| 7 | 7 | 296.6 | 104.0 | 294.8 | 62.2 |
| 8 | 8 | 313.6 | 127.7 | 299.2 | 70.0 |
| 9 | 9 | 297.1 | 127.4 | 314.0 | 86.3 |
| 10 | 10 | 304.2 | 124.0 | 310.6 | 79.6 |
| 11 | 11 | 305.7 | 123.9 | 293.8 | 53.4 |
| 12 | 12 | 305.7 | 125.2 | 299.4 | 78.2 |
| 13 | 13 | 292.6 | 118.0 | 280.8 | 44.1 |
| 14 | 14 | 307.6 | 130.0 | 280.4 | 62.8 |
| 15 | 15 | 329.9 | 135.3 | 295.9 | 63.0 |
| 16 | 16 | 305.4 | 124.2 | 279.7 | 60.9 |
| 17 | 17 | 304.0 | 125.8 | 277.6 | 51.3 |
| 18 | 18 | 335.5 | 149.5 | 292.3 | 57.1 |
| 19 | 19 | 300.8 | 122.9 | 316.0 | 76.2 |
| 20 | 20 | 307.8 | 125.8 | 294.2 | 60.1 |
| 21 | 21 | 286.1 | 110.1 | 322.6 | 83.7 |
| 22 | 22 | 296.6 | 106.0 | 296.6 | 57.3 |
| 23 | 23 | 337.0 | 159.8 | 318.1 | 82.6 |
| 24 | 24 | 317.2 | 130.5 | 299.5 | 83.0 |
| 25 | 25 | 319.5 | 136.0 | 296.4 | 66.8 |
| 26 | 26 | 308.3 | 121.1 | 321.4 | 96.5 |
| 27 | 27 | 305.6 | 122.9 | 307.5 | 81.2 |
| 28 | 28 | 315.4 | 133.9 | 289.4 | 64.7 |
| 29 | 29 | 290.1 | 115.2 | 297.1 | 65.8 |
| 30 | 30 | 304.4 | 125.1 | 279.2 | 59.6 |

The least margin is 44.1 ps, the write of 1 in sample 13 (seed 13).
