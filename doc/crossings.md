# ALYRA corner crossings

ALYRA is specified from 1.08 V to 1.32 V and from -40 C to 105 C. The locked corners hold each process at one end of those ranges (ss and sf cold at 1.08 V, fs hot at 1.08 V, ff cold at 1.32 V), so the shortest bench of every block is also run once at the other ends that the ranges allow. These runs are made outside CI by `make crossings`, and their limits are the rows of benches/crossings.toml and signoff/alyra.toml.

## 1. Crossings

The crossings below are simulated with the passives of the locked corner of the same process.

| Crossing | Process | vdd | Temperature | Passives |
|---|---|---|---|---|
| ss_low_hot | ss | 1.08 V | 105 C | res, cap and hbt wcs |
| ss_high_cold | ss | 1.32 V | -40 C | res, cap and hbt wcs |
| ff_low_hot | ff | 1.08 V | 105 C | res, cap and hbt bcs |
| ff_high_hot | ff | 1.32 V | 105 C | res, cap and hbt bcs |
| sf_low_cold | sf | 1.08 V | -40 C | typical |
| sf_low_hot | sf | 1.08 V | 105 C | typical |
| fs_low_cold | fs | 1.08 V | -40 C | typical |
| fs_low_hot | fs | 1.08 V | 105 C | typical |

## 2. Run

Every figure in this file comes from the one run described below. Each bench ran as `signoff sim benches/crossings.toml BENCH --corner CROSSING --at vdd=V --at temp=T -j 1`, with at most 2 simulations at once and one thread each.

| Item | Value |
|---|---|
| commit | 6b5d4a6 |
| tree | clean, no uncommitted changes |
| command | `python3 scripts/crossings.py` |
| date | Thu Dec 24 19:58:42 UTC 2026 |
| signoff sim runs | 116 (879 simulations) |
| processor time | 35.4 core-minutes, user and system, of these signoff runs and their ngspice |
| wall time | 18.5 minutes |
| column extraction | build/extracted/alyra_column.spice |

The netlists of each bench are listed below. Leaves are the xschem netlists in build/xschem, and every bench that instantiates alyra_column or alyra_cell gets its extraction through signoff. The script fails a run in which a drawn cell is simulated from its schematic.

| Bench | Netlists |
|---|---|
| read_margin | alyra_cell extracted |
| write_margin | alyra_cell extracted |
| leakage | alyra_cell extracted, kit cells |
| precharge | alyra_precharge, alyra_sense_dp, alyra_sense_proc, alyra_write_driver schematic, kit cells |
| write_driver | alyra_write_driver schematic, kit cells |
| sense_proc | alyra_precharge, alyra_sense_proc, alyra_write_driver schematic, kit cells |
| sense_dp | alyra_precharge, alyra_sense_dp schematic, kit cells |
| predecoder | alyra_predecoder, alyra_wordline_driver schematic, kit cells |
| wordline_driver | alyra_wordline_driver schematic, kit cells |
| replica | alyra_column extracted, alyra_replica, alyra_sense_dp schematic, replica rbl load 12.127 fF, kit cells |
| row_decoder | alyra_predecoder, alyra_wordline_driver schematic, alyra_row_decoder SPICE, kit cells |
| column | alyra_column extracted, kit cells |
| control_proc | alyra_predecoder, alyra_wordline_driver schematic, alyra_control_proc, alyra_row_decoder SPICE, kit cells |
| control_dp | alyra_predecoder, alyra_replica, alyra_wordline_driver schematic, alyra_control_dp, alyra_row_decoder SPICE, replica rbl load 12.127 fF, kit cells |

## 3. Figures

The table gives the worst value of every row at every crossing, in the row's unit. A row with samples gives its statistic over the row's own mismatch samples and seeds.

| Block | Row | Limit | ss 1.08 V 105 C | ss 1.32 V -40 C | ff 1.08 V 105 C | ff 1.32 V 105 C | sf 1.08 V -40 C | sf 1.08 V 105 C | fs 1.08 V -40 C | fs 1.08 V 105 C |
|---|---|---|---|---|---|---|---|---|---|---|
| bit cell | read_margin, mean - 3 sigma of 30 samples | at least 60 mV | 182.5 | 273.6 | 105.7 | 118.2 | 218.4 | 170.7 | 179.9 | 119.3 |
| bit cell | write_margin, mean - 3 sigma of 30 samples | at least 100 mV | 349.6 | 431.4 | 461.2 | 625.2 | 287.4 | 360.9 | 373.3 | 450 |
| bit cell | leakage | at most 5 nA | 0.122 | 0.007215 | 3.764 | 4.347 | 0.007836 | 0.3218 | 0.03536 | 1.496 |
| bit cell | leakage_state | at most 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| precharge | precharge_bitlines | at most 3 ns | 0.8661 | 0.4817 | 0.5363 | 0.4414 | 0.4768 | 0.6058 | 0.5938 | 0.7588 |
| precharge | precharge_rbl | at most 3 ns | 1.172 | 0.6546 | 0.7101 | 0.5762 | 0.6555 | 0.8071 | 0.8181 | 1.02 |
| write driver | write_pull_down | at most 1e-09 s | 5.524e-10 | 3.262e-10 | 3.996e-10 | 3.108e-10 | 4.748e-10 | 5.018e-10 | 3.978e-10 | 4.301e-10 |
| write driver | write_other_bitline | at least 0.97 V | 1.056 | 1.294 | 1.055 | 1.29 | 1.059 | 1.055 | 1.058 | 1.055 |
| processor sense | sense_proc_set | at most 1 ns | 0.4069 | 0.2389 | 0.2362 | 0.1673 | 0.3237 | 0.2935 | 0.3306 | 0.3207 |
| processor sense | sense_proc_reset | at most 1 ns | 0.6263 | 0.3445 | 0.3872 | 0.2816 | 0.4648 | 0.4807 | 0.4543 | 0.4953 |
| processor sense | sense_proc_read_set | at most 1 ns | 0.2514 | 0.1496 | 0.1594 | 0.1142 | 0.2071 | 0.1971 | 0.2063 | 0.2055 |
| processor sense | sense_proc_read_reset | at most 1 ns | 0.4567 | 0.249 | 0.2979 | 0.219 | 0.3401 | 0.3728 | 0.32 | 0.364 |
| processor sense | sense_proc_hold_high | at least 0.97 V | 1.08 | 1.32 | 1.08 | 1.32 | 1.08 | 1.08 | 1.08 | 1.08 |
| processor sense | sense_proc_hold_low | at most 0.108 V | 1.125e-05 | 1.284e-05 | 2.645e-05 | 2.925e-05 | 1.127e-05 | 1.770e-05 | 1.153e-05 | 1.324e-05 |
| processor sense | sense_proc_idle_read | at least 0.97 V | 1.078 | 1.317 | 1.077 | 1.317 | 1.078 | 1.077 | 1.078 | 1.077 |
| datapath sense | sense_dp_capture_one | at most 1 ns | 0.3011 | 0.1774 | 0.1766 | 0.1247 | 0.2289 | 0.2219 | 0.2447 | 0.2385 |
| datapath sense | sense_dp_capture_zero | at most 1 ns | 0.3448 | 0.2061 | 0.1962 | 0.1406 | 0.2691 | 0.2645 | 0.2626 | 0.2533 |
| datapath sense | sense_dp_opaque_early | at most 0.108 V | 6.393e-06 | 6.687e-06 | 2.413e-05 | 2.693e-05 | 6.900e-06 | 1.270e-05 | 8.267e-06 | 9.699e-06 |
| datapath sense | sense_dp_opaque_high | at least 0.97 V | 1.079 | 1.32 | 1.08 | 1.32 | 1.08 | 1.08 | 1.08 | 1.08 |
| datapath sense | sense_dp_opaque_low | at most 0.108 V | 1.932e-04 | 1.100e-05 | 4.348e-05 | 2.911e-05 | 2.503e-05 | 5.919e-05 | 2.285e-05 | 4.817e-05 |
| datapath sense | sense_dp_repeat | at least 0.97 V | 1.079 | 1.318 | 1.079 | 1.319 | 1.079 | 1.079 | 1.078 | 1.079 |
| predecoder | predecoder_rise | at most 1 ns | 0.2377 | 0.1418 | 0.153 | 0.1108 | 0.1847 | 0.1842 | 0.1949 | 0.1978 |
| predecoder | predecoder_fall | at most 1 ns | 0.2761 | 0.1682 | 0.1754 | 0.1285 | 0.2214 | 0.2227 | 0.216 | 0.218 |
| word-line driver | wordline_rise | at most 1 ns | 0.2799 | 0.1648 | 0.1854 | 0.1354 | 0.2199 | 0.2216 | 0.2278 | 0.2345 |
| word-line driver | wordline_fall | at most 1 ns | 0.2904 | 0.1746 | 0.188 | 0.1382 | 0.2275 | 0.2308 | 0.2325 | 0.2364 |
| word-line driver | read_wordline_rise | at most 1 ns | 0.2714 | 0.1601 | 0.1801 | 0.1315 | 0.2144 | 0.2154 | 0.2205 | 0.2269 |
| word-line driver | read_wordline_fall | at most 1 ns | 0.2815 | 0.1697 | 0.182 | 0.1341 | 0.2198 | 0.2228 | 0.2261 | 0.2297 |
| replica column | replica_margin | at least 1.5 | 2.145 | 2.18 | 2.325 | 2.416 | 2.104 | 2.194 | 2.192 | 2.279 |
| row decoder | row_decoder_glitch | at most 0.1 vdd | 0.01606 | 8.711e-04 | 9.172e-04 | 9.352e-04 | 7.824e-04 | 8.113e-04 | 9.378e-04 | 9.587e-04 |
| row decoder | row_decoder_select_0 | at least 0.97 V | 1.11 | 1.359 | 1.104 | 1.346 | 1.118 | 1.108 | 1.113 | 1.105 |
| row decoder | row_decoder_select_7 | at least 0.97 V | 1.11 | 1.358 | 1.104 | 1.346 | 1.118 | 1.108 | 1.113 | 1.105 |
| row decoder | row_decoder_select_8 | at least 0.97 V | 1.11 | 1.358 | 1.104 | 1.345 | 1.118 | 1.108 | 1.113 | 1.105 |
| row decoder | row_decoder_select_15 | at least 0.97 V | 1.11 | 1.359 | 1.104 | 1.346 | 1.118 | 1.108 | 1.114 | 1.104 |
| bit column | column_function | at most 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| processor control | proc_window | at least 1 ns | 2.571 | 1.417 | 1.955 | 1.524 | 1.816 | 2.245 | 1.757 | 2.226 |
| processor control | proc_precharge_back | at most 5 ns | 4.74 | 2.706 | 3.34 | 2.539 | 3.433 | 3.94 | 3.477 | 4.003 |
| processor control | proc_precharge_off_first | at least 0.01 ns | 0.4834 | 0.2838 | 0.3017 | 0.2112 | 0.3943 | 0.3777 | 0.3966 | 0.3842 |
| processor control | proc_precharge_after_wordline | at least 0.01 ns | 0.32 | 0.1671 | 0.2754 | 0.2233 | 0.2033 | 0.299 | 0.1896 | 0.2955 |
| processor control | proc_enable_before_precharge | at least 0.01 ns | 0.6721 | 0.3764 | 0.5017 | 0.3892 | 0.4782 | 0.581 | 0.4651 | 0.5784 |
| processor control | proc_data_registers | at most 0.108 V | 2.489e-07 | 2.268e-08 | 9.514e-06 | 9.151e-06 | 2.572e-08 | 4.349e-06 | 5.000e-08 | 2.377e-06 |
| processor control | proc_idle | at most 0.1 vdd | 2.966e-04 | 3.109e-04 | 3.400e-04 | 3.565e-04 | 3.045e-04 | 3.156e-04 | 3.150e-04 | 3.117e-04 |
| datapath control | dp_power_up | at least 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| datapath control | dp_clock_to_capture | at most 4 ns | 2.915 | 1.667 | 1.809 | 1.278 | 2.365 | 2.281 | 2.302 | 2.271 |
| datapath control | dp_capture_width | at least 0.3 ns | 1.281 | 0.7453 | 0.8719 | 0.6482 | 0.961 | 1.042 | 0.9919 | 1.074 |
| datapath control | dp_precharge_back | at most 7 ns | 4.67 | 2.683 | 3.033 | 2.198 | 3.663 | 3.734 | 3.629 | 3.752 |
| datapath control | dp_precharge_off_first | at least 0.01 ns | 0.3474 | 0.2063 | 0.2168 | 0.1507 | 0.2829 | 0.2651 | 0.2965 | 0.2832 |
| datapath control | dp_precharge_after_wordline | at least 0.01 ns | 0.9682 | 0.536 | 0.7154 | 0.5544 | 0.6556 | 0.8177 | 0.678 | 0.8423 |
| datapath control | dp_capture_before_precharge | at least 0.01 ns | 0.4873 | 0.2697 | 0.3521 | 0.2736 | 0.335 | 0.4122 | 0.3337 | 0.4118 |
| datapath control | dp_enable_before_precharge | at least 0.01 ns | 1.304 | 0.7358 | 0.9302 | 0.7122 | 0.9184 | 1.085 | 0.9422 | 1.113 |
| datapath control | dp_done_cleared | at most 10 ns | 5.483 | 3.144 | 3.443 | 2.497 | 4.2 | 4.262 | 4.231 | 4.358 |

## 4. Worst case of each block

The worst case of a block is the row and crossing with the least margin as a share of the row's limit. An error count or a pass flag is taken only where it is missed or where the block has no other row.

| Block | Row | Crossing | Value | Limit | Margin |
|---|---|---|---|---|---|
| bit cell | leakage | ff_high_hot | 4.347 | at most 5 nA | 0.6526 nA |
| precharge | precharge_rbl | ss_low_hot | 1.172 | at most 3 ns | 1.828 ns |
| write driver | write_other_bitline | ff_low_hot | 1.055 | at least 0.97 V | 0.08492 V |
| processor sense | sense_proc_idle_read | ff_low_hot | 1.077 | at least 0.97 V | 0.1071 V |
| datapath sense | sense_dp_repeat | fs_low_cold | 1.078 | at least 0.97 V | 0.1084 V |
| predecoder | predecoder_fall | ss_low_hot | 0.2761 | at most 1 ns | 0.7239 ns |
| word-line driver | wordline_fall | ss_low_hot | 0.2904 | at most 1 ns | 0.7096 ns |
| replica column | replica_margin | sf_low_cold | 2.104 | at least 1.5 | 0.6044 |
| row decoder | row_decoder_select_0 | ff_low_hot | 1.104 | at least 0.97 V | 0.1336 V |
| bit column | column_function | ss_low_hot | 0 | at most 0 | 0 |
| processor control | proc_precharge_back | ss_low_hot | 4.74 | at most 5 ns | 0.2599 ns |
| datapath control | dp_clock_to_capture | ss_low_hot | 2.915 | at most 4 ns | 1.085 ns |

## 5. Agreement with the locked runs

Where a crossing is a point that a locked row of signoff/alyra.toml already runs, that row was run again at its own corners (`signoff sim signoff/alyra.toml BENCH --corner NAMES -j 1`) in the same invocation. Each crossing's values equal the locked run's to a relative 1e-09, and the script fails where they do not. The cell rows give mean - 3 sigma over their 30 samples in both.

| Row | Crossing | Locked run | Locked figure | Crossing figure |
|---|---|---|---|---|
| read_margin | ss_low_hot | ss corner at 1.08 V and 105 C (its row's vdd = 1.08, temp = 105) | 182.528 mV | 182.528 mV |
| read_margin | ff_low_hot | ff corner at 1.08 V and 105 C (its row's vdd = 1.08, temp = 105) | 105.6669 mV | 105.6669 mV |
| read_margin | sf_low_cold | sf corner at 1.08 V and -40 C (its row's vdd = 1.08, temp = -40) | 218.3554 mV | 218.3554 mV |
| read_margin | sf_low_hot | sf corner at 1.08 V and 105 C (its row's vdd = 1.08, temp = 105) | 170.6854 mV | 170.6854 mV |
| read_margin | fs_low_cold | fs corner at 1.08 V and -40 C (its row's vdd = 1.08, temp = -40) | 179.8828 mV | 179.8828 mV |
| read_margin | fs_low_hot | fs corner at 1.08 V and 105 C (its row's vdd = 1.08, temp = 105) | 119.2628 mV | 119.2628 mV |
| write_margin | sf_low_cold | sf corner at 1.08 V and -40 C (its row's vdd = 1.08, temp = -40) | 287.3517 mV | 287.3517 mV |
| write_margin | fs_low_cold | fs corner at 1.08 V and -40 C (its row's vdd = 1.08, temp = -40) | 373.2975 mV | 373.2975 mV |
| leakage | ff_high_hot | ff corner at 1.32 V and 105 C (its row's temp = 105) | 4.34744 nA | 4.34744 nA |
| replica_margin | sf_low_cold | sf corner at 1.08 V and -40 C | 2.10438 | 2.10438 |
| replica_margin | fs_low_hot | fs corner at 1.08 V and 105 C | 2.27886 | 2.27886 |

## 6. Misses and failed runs

Every block meets every row at every crossing.
