# Crossed corners

The rows hold at tt, slow_cold (ss, 1.08 V, -20 C, wcs passives) and fast_hot (ff, 1.32 V, 85 C, bcs passives). The specification's ranges also allow the crossings below, which `bench/crossed.toml` defines and `make crossed` runs, outside CI, with the extracted loop1.

| name | transistors | supply | temperature | passives |
| --- | --- | --- | --- | --- |
| slow_cold_hv | ss | 1.32 V | -20 C | wcs |
| fast_hot_lv | ff | 1.08 V | 85 C | bcs |
| slow_cold_bcs | ss | 1.08 V | -20 C | bcs |
| fast_hot_wcs | ff | 1.32 V | 85 C | wcs |
| sf | sf | 1.2 V | 27 C | typical |
| fs | fs | 1.2 V | 27 C | typical |

## Results

stb_loop1, cm_loop1, noise and dac_match ran on 02998dd, the others on b014fa8, after the loop-2 scaling (which leaves those four benches alone).

| bench, figure (limit) | slow_cold_hv | fast_hot_lv | slow_cold_bcs | fast_hot_wcs | sf | fs |
| --- | --- | --- | --- | --- | --- | --- |
| stb_loop1, differential / common-mode margin (50 deg) | 76.2 / 72.5 | 60.1 / 64.0 | 65.1 / 65.2 | 68.2 / 68.3 | 67.4 / 66.9 | 66.7 / 67.2 |
| cm_loop1, cm_rejection (60 dB) | 65.9 | 64.2 | 64.2 | 66.0 | 65.1 | 65.1 |
| stb_loop2, differential / common-mode margin (50 deg) | 97.4 / 85.8 | 95.7 / 80.9 | 95.0 / 82.0 | 97.2 / 84.7 | 96.0 / 83.3 | 95.8 / 83.4 |
| noise, input_uvrms (40) | 25.3 | 25.7 | 22.2 | 28.4 | 25.2 | 25.3 |
| dac_match, edge_ps (100) | 8.6 | 24.3 | 37.6 | 63.9 | 14.5 | 25.9 |
| dac_match, NMOS / PMOS element (uA) | 1.582 / 1.570 | 1.492 / 1.505 | 1.529 / 1.539 | 1.529 / 1.530 | 1.548 / 1.550 | 1.553 / 1.544 |
| startup, us until the bias-block outputs and integrator common modes are within 5% (20), with loop 2's DAC bias lines settling later, and wrong nodes (0) | 13.2, 0 | 16.1, 0 | 12.7, 0 | 16.1, 0 | 13.7, 0 | 13.7, 0 |
| reset_recovery, clocks (20) | 0 | 29 | 8 | 0 | 10 | 10 |

Every block works at every crossing, and one row misses. reset_recovery at fast_hot_lv reads 29 clocks. Full scale takes 1.81 of the 2 DAC units there, because rppd is 10% low and the DAC elements run 4% under their tt current at 1.08 V. After the release U1 overshoots to 0.66 V and unwinds at only 0.19 units a clock, so it stays above two Q1 steps for 13 clocks while loop 2 integrates the excess and U2 rails at 0.98 V. The first run of this crossing, on 095f730 before the layout and the loop-2 scaling, read 22 clocks by the same mechanism. The case is kept as the row `reset_recovery_low_supply` of `signoff/smash.toml` (fast_hot at 1.08 V) and stands on `signoff/pending`.

The elements' shortfall at 1.08 V comes partly from the bias block, whose reference copies XMNfp and XMNfa have their drains at vdd less the PMOS line diode's Vsg, 0.39 V at 1.08 V against 0.47 V on the reference diode. At ff and 85 C one copy gave 6.086 uA at 0.395 V and 6.186 uA at 0.63 V. Levelling them would move full scale only to about 1.77 units, so it was not taken alone.

sf and fs part the DAC cell's NMOS and PMOS elements by at most 0.6% of Iu, and the charge error of a pulse stays within 0.01% of Iu Ts.
