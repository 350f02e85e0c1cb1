# ALYRA bit cell sizing

The ALYRA bit cell, alyra_cell, is an eight-transistor cell. A six-transistor core with access gates on wl serves the processor port on bl and blb, and a two-transistor read stack serves the datapath port on rbl. The processor port is sized with the sense-current discharge model and the cell-ratio design chart of the colour palette thesis, section 5.6. The read stack drives no current into q or qb, so the single-port chart applies unchanged. The chosen cell has access gates of 0.15/0.13 um and pull-downs of 0.50/0.13 um. Every figure below comes from the schematic netlist of the cell or from the sweep copy described in section 4, except the extracted column of the table in section 1.

## 1. Cell

The subcircuit has the ports below, in this order.

| Port | Direction | Function |
|---|---|---|
| wl | input | processor word line |
| rwl | input | datapath word line |
| bl | inout | processor bitline, true side |
| blb | inout | processor bitline, complement side |
| rbl | inout | datapath bitline, precharged, falls when q is 1 |
| vdd | supply | cell supply |
| vss | supply | ground and NMOS bodies |

The devices are listed below. Every NMOS is at minimum length because the kit's NMOS leaks more at longer lengths.

| Device | Drain, gate, source | W/L (um) | Reason |
|---|---|---|---|
| M1, M3 | q, qb, vdd and qb, q, vdd | 0.15/0.50 | pull-ups hold the nodes against leakage only, and the long gate keeps the write margin wide and PMOS leakage low |
| M2, M4 | q, qb, vss and qb, q, vss | 0.50/0.13 | pull-downs, one grid step wider than the chart's smallest passing point, to move margin from write to read (section 7) |
| M5, M6 | bl, wl, q and blb, wl, qb | 0.15/0.13 | access gates at minimum width, cell ratio 2.7 |
| M7 | rbl, rwl, rd | 0.30/0.13 | upper read-stack device |
| M8 | rd, q, vss | 0.30/0.13 | lower read-stack device, so a stored 1 discharges rbl |

## 2. Discharge model

In a processor read the access gate and the pull-down in series discharge the precharged bitline. The model replaces them with one Shichman-Hodges transistor of ratio (W/L)EFF, with its gate at VDD (VGS = VDD), which takes the load C_load from VDD to VDD/2. The internal read time is the sum of a saturated phase down to VGS - VT and a triode phase down to VDD/2.

```
T_tot     = T_sat + T_triode

T_sat     = 2 C_load ln[(1 + gamma VDD) / (1 + gamma (VGS - VT))] / (beta gamma (VGS - VT)^2)

T_triode  = C_load / (beta (VGS - VT)) ln[(2 (VGS - VT) - VDD/2) / (VDD/2)]

(W/L)EFF  = C_load / (T_tot K') { ln[(2 (VGS - VT) - VDD/2) / (VDD/2)] / (VGS - VT)
                                 + 2 ln[(1 + gamma VDD) / (1 + gamma (VGS - VT))] / (gamma (VGS - VT)^2) }

(W/L)NOM  = (W/L)pd (W/L)tr / ((W/L)pd + (W/L)tr)
```

Here beta = K' (W/L)EFF. The thesis prints + VDD/2 inside the triode logarithm of its closed form for (W/L)EFF, which does not follow from its own T_triode, so the form derived here with - VDD/2 is used. In T_sat, gamma multiplies the drain voltage as (1 + gamma v), so it is fitted as the slope of the saturated current against VDS, although the thesis names it the back-gate coefficient. The model is alyra/discharge.py.

## 3. Extracted parameters

The parameters of sg13_lv_nmos were extracted at tt, 1.2 V and 27 C from one device of 0.30/0.13 um with junction areas, in a DC run made by scripts/cell_sweep.py. VT comes from the square-root extrapolation of the transfer curve (VDS = 1.2 V) at its steepest point. K' and gamma come from a least-squares fit of the saturated Shichman-Hodges current to the output curve at VGS = 1.2 V between VDS = 0.5 V and 1.2 V, which is the swing that the bitline covers. The results are below.

| Parameter | Value |
|---|---|
| K' | 155.6 uA/V^2 |
| VT | 0.437 V |
| gamma | 0.074 1/V |
| rms error of the fit, relative | 1.7% |
| one 0.30/0.13 device discharging 12 fF to VDD/2, simulated | 70.3 ps |
| the same, from the model | 65.8 ps |

The model is 6% fast for a single device because C_load leaves out the device's own drain junction and the charge that its gate-drain overlap couples in as the gate rises.

## 4. Sweep

The sweep bench, benches/cell_sweep.sp, measures the internal read time from wl at VDD/2 (a 10 ps step from an ideal source) to bl at VDD/2 with the cell holding 0. It uses a bench-only copy of alyra_cell whose access and pull-down widths are parameters. Each bitline carries 8.5 fF of Metal2 and the drains of 15 unselected access gates, 8 on a stored 0 and 7 on a stored 1. A copy of that load, ramped from VDD to VDD/2, gives C_load from its charge. C_load is 10.6 fF with 0.15 um access gates (0.143 fF a drain) and 13.8 fF with 0.40 um ones.

The grid has access widths of 0.15, 0.20, 0.30 and 0.40 um and pull-down widths of 0.20, 0.30, 0.40, 0.50, 0.60 and 0.80 um, 24 points in all. The runs behind each figure are listed below. The margin runs use the project benches benches/read_margin.sp and benches/write_margin.sp with the sweep copy in place of the cell, and each point is drawn with seeds 1 to 10 of the kit's mismatch models.

| Figure | Process | Supply | Temperature | Samples |
|---|---|---|---|---|
| device parameters | tt | 1.2 V | 27 C | nominal |
| internal read time, C_load | tt | 1.2 V | 27 C | nominal |
| read margin, worst mean - 3 sigma of these | sf, fs | 1.08 V | -40 C | 10 at each |
| | tt, ss, ff, sf, fs | 1.08 V | 105 C | 10 at each |
| write margin, worst mean - 3 sigma of these | sf, ss | 1.08 V | -40 C | 10 at each |

`make sweep` runs `python3 scripts/cell_sweep.py`, which writes build/sweep/ (device.json, points.csv, samples.csv, table.md and cell_chart.png) in about 6 minutes on two cores. The chart in this document is redrawn with `python3 -m alyra.chart build/sweep doc/cell_chart.png`.

## 5. Design chart

The chart plots the internal read time against (W/L)EFF (filled) and (W/L)NOM (open), with one line for each access width and the pull-down widening along it. A diamond marks where mean - 3 sigma of the read margin reaches 60 mV on each line, and the shaded band runs from mean - 2 sigma to mean - 4 sigma, so its length shows the simulated sigma. The write margin stays above its 100 mV limit everywhere on the grid. The right panel gives both margins with their 3 sigma spread against the cell ratio.

![Cell-ratio design chart](cell_chart.png)

The results of every point are below. The margins are at their worst corner, which was ff at 105 C for the read margin and ss at -40 C for the write margin at every point.

| Access W (um) | Pull-down W (um) | C_load (fF) | Read time (ps) | (W/L)EFF | (W/L)NOM | Read margin (mV) | Read sigma (mV) | Write margin (mV) | Write sigma (mV) |
|---|---|---|---|---|---|---|---|---|---|
| 0.15 | 0.20 | 10.6 | 140 | 0.97 | 0.66 | 68 | 15.2 | 361 | 24.2 |
| 0.15 | 0.30 | 10.6 | 126 | 1.07 | 0.77 | 90 | 12.7 | 354 | 23.8 |
| 0.15 (first cut) | 0.40 | 10.6 | 116 | 1.16 | 0.84 | 110 | 11.3 | 345 | 23.3 |
| 0.15 (chosen) | 0.50 | 10.6 | 110 | 1.23 | 0.89 | 126 | 10.2 | 337 | 23.4 |
| 0.15 | 0.60 | 10.6 | 106 | 1.27 | 0.92 | 139 | 9.4 | 331 | 23.0 |
| 0.15 | 0.80 | 10.6 | 101 | 1.34 | 0.97 | 158 | 8.2 | 322 | 22.8 |
| 0.20 | 0.20 | 11.3 | 151 | 0.95 | 0.77 | 83 | 14.4 | 350 | 21.9 |
| 0.20 | 0.30 | 11.3 | 135 | 1.06 | 0.92 | 103 | 12.6 | 342 | 21.4 |
| 0.20 | 0.40 | 11.3 | 123 | 1.16 | 1.03 | 120 | 11.2 | 333 | 21.0 |
| 0.20 | 0.50 | 11.3 | 116 | 1.24 | 1.10 | 135 | 10.2 | 326 | 20.7 |
| 0.20 | 0.60 | 11.3 | 111 | 1.29 | 1.15 | 146 | 9.4 | 320 | 20.4 |
| 0.20 | 0.80 | 11.3 | 105 | 1.36 | 1.23 | 163 | 8.3 | 310 | 20.0 |
| 0.30 | 0.20 | 12.6 | 148 | 1.07 | 0.92 | 64 | 13.7 | 377 | 17.9 |
| 0.30 | 0.30 | 12.6 | 129 | 1.23 | 1.15 | 83 | 12.3 | 370 | 17.4 |
| 0.30 | 0.40 | 12.6 | 115 | 1.38 | 1.32 | 100 | 11.2 | 362 | 17.3 |
| 0.30 | 0.50 | 12.6 | 107 | 1.49 | 1.44 | 114 | 10.2 | 355 | 17.2 |
| 0.30 | 0.60 | 12.6 | 101 | 1.57 | 1.54 | 126 | 9.4 | 349 | 17.0 |
| 0.30 | 0.80 | 12.6 | 94 | 1.68 | 1.68 | 143 | 8.4 | 340 | 16.9 |
| 0.40 | 0.20 | 13.8 | 146 | 1.20 | 1.03 | 40 | 13.3 | 405 | 15.5 |
| 0.40 | 0.30 | 13.8 | 124 | 1.42 | 1.32 | 59 | 11.9 | 399 | 15.1 |
| 0.40 | 0.40 | 13.8 | 109 | 1.61 | 1.54 | 75 | 10.8 | 391 | 15.0 |
| 0.40 | 0.50 | 13.8 | 99 | 1.77 | 1.71 | 90 | 10.0 | 385 | 14.8 |
| 0.40 | 0.60 | 13.8 | 93 | 1.88 | 1.85 | 102 | 9.4 | 379 | 14.7 |
| 0.40 | 0.80 | 13.8 | 85 | 2.05 | 2.05 | 121 | 8.3 | 370 | 14.5 |

Unlike the long-channel cells of the thesis, (W/L)EFF here is at or above (W/L)NOM, most of all with narrow access gates. The kit's narrow devices carry more current per micron (548 uA/um at 0.15 um against 390 uA/um at 0.30 um, saturated at 1.2 V), and each device of the series pair sees only part of the drain voltage, so it loses less to velocity saturation than the single device that set K'. No point of the grid comes near a state reversal during the read, so the read time does not bottom out as in the thesis.

The cell is the point of smallest nominal area, (W_pd + W_tr) L, whose margins keep mean - 4 sigma above their limits at the worst corner. The extra sigma covers the error of a 10-sample estimate of mean - 3 sigma, which is about 0.8 sigma. The 0.15/0.40 um point meets this with 65 mV for the read margin and 252 mV for the write margin. Of the smaller points, 0.15/0.30 um (39 mV) and 0.20/0.30 um (52 mV) miss it, and the next point that passes, 0.20/0.40 um, costs 9% more area. The 0.15 um access gate also gives the lightest bitline and a faster read than the starting 0.20/0.40 um cell (116 ps against 123 ps).

## 6. Cell benches

The figures of this section are those of the first cut, with 0.40 um pull-downs. Section 7 gives the settled cell.

The three cell benches run on the schematic netlist build/xschem/alyra_cell.spice through signoff. Each run is one mismatch sample with a fixed seed. benches/read_margin.sp forces q and then qb through 1 ohm from a bench source while the other node hangs on 1e12 ohm, sweeps both curves in one run, and python3 -m alyra.butterfly takes the smaller lobe (snm_mv). benches/write_margin.sp sweeps bl and then blb down in one DC sweep and prints the lower flip voltage (margin_mv). benches/leakage.sp writes half of 16 cells to 0 and half to 1 through their own access gates, idles for 200 ns and averages the cell supply and bitline currents over 20 ns (leakage_per_bit_na).

The read margin was simulated with 30 samples at 1.08 V, as the specification's row asks, with the results below.

| Process | Temperature | Mean (mV) | Sigma (mV) | Mean - 3 sigma (mV) |
|---|---|---|---|---|
| tt | -40 C | 207.8 | 11.9 | 172.2 |
| tt | 105 C | 151.5 | 11.8 | 116.1 |
| ss | -40 C | 239.3 | 11.8 | 203.8 |
| ss | 105 C | 191.5 | 11.7 | 156.3 |
| ff | -40 C | 177.4 | 11.8 | 141.9 |
| ff | 105 C | 113.3 | 11.9 | 77.6 |
| sf | -40 C | 231.0 | 12.0 | 195.0 |
| sf | 105 C | 179.5 | 11.8 | 144.1 |
| fs | -40 C | 187.3 | 11.7 | 152.4 |
| fs | 105 C | 126.5 | 11.7 | 91.3 |

The write margin was simulated with 30 samples at 1.08 V and -40 C, with the results below.

| Process | Mean (mV) | Sigma (mV) | Mean - 3 sigma (mV) |
|---|---|---|---|
| tt | 401.2 | 24.2 | 328.6 |
| ss | 346.0 | 24.4 | 272.8 |
| ff | 454.6 | 24.0 | 382.6 |
| sf | 357.2 | 24.3 | 284.3 |
| fs | 444.0 | 24.0 | 372.0 |

The leakage at ff, 1.32 V and 105 C is 3.55 nA per bit against 5 nA, of which 1.77 nA flows from the cell supply and 1.78 nA from the three bitlines. Every cell held its written state.

The run times of one run on one thread are below, with signoff's own start-up included in the second column.

| Bench | ngspice | With signoff |
|---|---|---|
| read_margin | 0.30 s | 1.8 s |
| write_margin | 0.41 s | 1.5 s |
| leakage | 1.22 s | 1.8 s |

## 7. Settled cell

The first cut's read margin, 77.6 mV at ff and 105 C against 60 mV, was its thinnest margin, and its write margin, 272.8 mV at ss against 100 mV, its widest. A wider pull-down moves margin from write to read, at the cost of leakage through the pull-down that is off. The pull-downs were widened one grid step, from 0.40 to 0.50 um, which raises the chart's mean read margin at its worst corner from 110 to 126 mV and lowers the mean write margin from 345 to 337 mV (10 samples a point). The pull-ups keep their 0.15/0.50 um, because shorter pull-ups had once given 95 mV of write margin at sf.

The settled cell gives the figures below, from 30 samples at every corner. The extracted figures come from the cell's own extraction (layout/alyra_column.tcl, extracted by signoff) in the runs named beside them.

| Row | Limit | Schematic | Extracted | Worst corner | Run |
|---|---|---|---|---|---|
| read_margin, mean - 3 sigma | at least 60 mV | 97.0 mV | 105.7 mV | ff, 105 C | `signoff run` of `.ci/run` (schematic at commit f4c91c3; extracted at commit c4aee92) |
| write_margin, mean - 3 sigma | at least 100 mV | 265.3 mV | 275.1 mV | ss, -40 C | as above |
| write_margin at sf, mean - 3 sigma | at least 100 mV | | 287.4 mV | sf, -40 C | as above |
| leakage per bit, worst stored state | at most 5 nA | 4.36 nA | 4.35 nA | ff, 1.32 V, 105 C, every cell at 1 | as above |

The read margin falls short of the 90 mV aimed at on the schematic and meets it on the extraction. The step raised the worst-state leakage from 3.97 nA (first cut, every cell at 1) to 4.36 nA. A second step to 0.60 um adds 13 mV to the chart's mean read margin, but at the same rise per step it would take the leakage to about 4.75 nA, above the 4.5 nA allowed for the cell, so it was not taken.

