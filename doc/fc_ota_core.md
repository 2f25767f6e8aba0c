# Core and top cell layouts, fc_ota_core and fc_ota

fc_ota_core is laid out as rows of single units from the kit's generator, stacked in the order the current flows, with the three subcells (fc_ota_pair, fc_ota_sense, fc_ota_dac) placed as instances on the axis of symmetry. fc_ota is the core with a metal 4 strap that joins CMFB_OUT and CMFB_IN around the outside of the core.

## Floorplan

From the top down, with the N side's nets right of the axis and the P side's left of it:

| Band | Contents | Ring |
|---|---|---|
| 1 | MT in rows of units with a dummy at each end | n+ on VDD |
| 2 | MB2, MB5 and MC0, each split evenly about the axis, with dummies | n+ on VDD |
| 3 | M11 and M12 interdigitated, a dummy at each end | n+ on VDD |
| 4 | M10, MB6 on the axis, M9 | n+ on VDD |
| 5 | fc_ota_pair on the axis, fc_ota_sense below it, the error pair MC1, MC2 left of the sense network | n+ on CTAIL and p+ on VSS around the error pair's well |
| 6 | M8, MB4 on the axis, M7 | p+ on VSS |
| 7 | M5A/M6A, then M5B/M6B, each interdigitated and mirrored with a dummy at each end | p+ on VSS |
| 8 | MB0, MB1 and MB7, then MC3 and MC4 interdigitated, rows with dummies | p+ on VSS |
| 9 | fc_ota_dac on the axis | its own rings |

The script draws whatever the sizes give. It reads every MOS group from the design's design.tcl (as size(group,key)), places each subcell by the box that Magic gives for it, and writes every row of units from the group's count. A matched pair (M11/M12, M5A/M6A, M5B/M6B, MC4/MC3) fills the right half of its row from the outside in, each place going to the net whose units lie nearer the axis so far, and the left half is the mirror image with the nets exchanged. Each net then has the same count in every row, and the two nets' centroids meet within a fraction of a pitch. Successive rows of one pair start with opposite nets, which takes out what is left. The rows of MB2, MB5 and MC0 and of MB0, MB1 and MB7 are mirror images without an exchange, so each of those groups needs an even count, and the script stops with a message naming the group otherwise. Every row is split into as few rows as keep it within the width that the DAC and the cascode rows set, so a group that grows makes the core taller rather than wider. Rings take the width of their widest row, and the trunks sit at fixed pitches from the sense network's edge, the error amplifier's and the rings'. For the default design that gives the rows below, which match the first floorplan's counts.

| Rows | Units |
|---|---|
| MT | 1 row of 22 |
| MB2, MB5, MC0 | 1 row of 4, 4 and 6 |
| M11, M12 | 1 row of 11 a side |
| M5A, M6A | 4 rows of 5 a side |
| M5B, M6B | 1 row of 3 a side |
| MB0, MB1, MB7 | 1 row of 4, 4 and 4 |
| MC3, MC4 | 1 row of 3 a side |

FOLDN and FOLDP, and OUTP and OUTN, run on mirrored metal 3 trunks 5.14 um and 3.14 um outside the sense network's box (x = +-28 um and +-26 um here). The bias devices sit in full-width rows rather than at one side as the plan has them, because a side column would have widened a cell that the DAC's 134.6 um already sets. The core's pins are on metal at its edges, CMFB_OUT on the left and CMFB_IN on the right. The inner nets that the layout rule and the benches name (VBP, VCASN, VCASP, CDUMP, SRCN, SRCP, VCMS, TAIL and CTAIL) are labelled on their trunks.

In fc_ota the strap leaves CMFB_OUT on metal 2, climbs to metal 4 outside the core, runs down the left side, along the bottom and up the right side 1 um outside the core's box, and comes back down to CMFB_IN. It stays below OUTP and OUTN and crosses only IBIAS, VSS and the TRIM pins, on other layers. Every other port is carried out to the top cell's edge on its own metal and labelled there. TAIL and CTAIL are labelled again in the top cell for the layout rule, and VCMS as xcore_VCMS, its name in the flattened schematic. Under a planted fault signoff extracts the fault's layout afresh and reaches an inner net only through such a label, and the start-up bench sets VCMS.

## Figures

signoff/fc_ota.toml gives all five cells their layouts, so CI's signoff run judges DRC (the kit's KLayout deck and Magic's full rules), LVS (Magic and Netgen) and every row on the extracted netlists. The figures below come from .ci/run on a clean clone of commit 59d7b54 on two cores (taskset -c 0,1), whose signoff run ended in SIGNOFF OPEN with the halved pair's GBW entry as the only open item. The layout of that commit and of the commits after it is the same: the later changes to the core script only gather its row loops into procedures, and Magic's flattened extraction of fc_ota holds the same lines before and after each.

| Figure | Value |
|---|---|
| fc_ota_core box | 139.29 x 298.0 um, 41508 um2 |
| fc_ota box | 143.49 x 300.1 um, 43061 um2, against the stretch row's 25000 um2 and the sizer's estimate of 27928 um2 |
| DRC, LVS, extraction of the five cells on two cores | 36 s, 49 s, 48 s |

The groups outside the subcells take about 28200 um2 in the drawn core against the sizer's 10959 um2 for them, because this floorplan leaves the band beside the sense network nearly empty and every row spans the DAC's width. The sizer's factor for those groups stays at 2 until a compact floorplan exists, since fitting it to this cell would move the area ranking of the sizer's candidates.

Extracted wiring capacitance of the mirrored nets (all terminals, and to VSS alone), from the same run's netlist:

| Nets | N side (fF) | P side (fF) |
|---|---|---|
| FOLDN, FOLDP | 127.31 (34.81) | 130.33 (45.66) |
| OUTN, OUTP | 125.94 (19.62) | 126.96 (20.88) |
| SRCN, SRCP | 80.90 | 81.14 |
| INN, INP | 17.18 (5.16) | 17.78 (5.86) |

FOLDP carries 3.0 fF (2.4 %) more than FOLDN, and 10.9 fF more to VSS alone. FOLDP's drain track takes the outer slot of every sink row, next to the VSS ring, which is the likely cause and stays for the compact floorplan to mend. The sense lines' ends match as in doc/fc_ota_sense.md.

Every row, extracted in that run beside the schematic. The schematic figures are from `signoff sim ... --schematic` of every bench on the tree of commit 7699da0, whose sizes and netlists are those of 59d7b54, and they equal the schematic run of commit 99d367f in doc/fc_ota.md to the printed digits.

| Row | Unit | tt | ss_hot | ff_cold | sf_hot | fs_cold |
|---|---|---|---|---|---|---|
| dc_gain | dB | 66.23 / 66.22 | 65.07 / 65.09 | 66.63 / 66.58 | 64.21 / 64.20 | 67.50 / 67.50 |
| gbw | MHz | 18.31 / 18.84 | 14.37 / 14.74 | 22.55 / 23.25 | 14.87 / 15.31 | 21.71 / 22.33 |
| pm_differential | deg | 83.62 / 84.53 | 84.22 / 85.21 | 83.17 / 84.00 | 84.38 / 85.39 | 82.83 / 83.65 |
| pm_common_mode | deg | 73.36 / 73.33 | 74.44 / 74.52 | 73.06 / 73.03 | 74.90 / 75.17 | 72.94 / 72.63 |
| input_noise | nV/rtHz | 17.66 / 17.68 | 21.59 / 21.63 | 15.13 / 15.14 | 21.72 / 21.74 | 15.03 / 15.05 |
| supply_current | uA | 171.1 / 171.1 | 170.7 / 170.7 | 171.5 / 171.5 | 170.6 / 170.6 | 171.6 / 171.6 |
| trimmed_offset, worst of 40 | mV | 0.321 / 0.228 | | | | |
| output_swing (stretch) | Vppd | 4.093 / 4.094 | 2.932 / 2.925 | 5.060 / 5.068 | 2.860 / 2.867 | 5.091 / 5.089 |
| cm_error (stretch) | mV | 3.76 / 3.80 | 4.97 / 5.02 | 9.19 / 9.44 | 9.43 / 9.20 | 15.64 / 15.30 |
| cm_tracking | mV | 0.14 / 0.15 | 8.28 / 8.53 | 0.20 / 0.07 | 9.25 / 9.41 | 0.21 / 0.19 |
| pm_common_mode_swing | deg | 73.63 / 73.65 | 76.85 / 77.05 | 73.13 / 73.10 | 77.87 / 78.20 | 73.03 / 72.72 |
| startup | us | 13.24 / 13.60 | 18.15 / 19.16 | 10.44 / 10.35 | 17.43 / 17.49 | 11.39 / 11.89 |

Every binding row and our own rows are met after extraction at all five corners, and no row moves by more than the sizer's guard band. GBW moves most, 2.8 % to 3.0 % lower, from the outputs' extracted wiring (126 fF each, of which 37.6 fF is the plate coupling inside the MIM capacitors that doc/fc_ota_sense.md describes), and the differential margin follows it down by about 1 deg. The trimmed offsets differ more, because the extracted netlist draws the mismatch of every unit on its own where the schematic scales one device by its mult. Over the 40 samples the untrimmed offset has a sigma of 2.68 mV after extraction, against 3.35 mV on the schematic and the sizer's 2.63 mV, and the worst sample trims to 0.321 mV (sample 27).

The planted faults run on the extraction of their own layouts in the same CI run:

| Fault | Row | Figure after extraction | Caught |
|---|---|---|---|
| pair_halved_noise | input_noise | 28.16 nV/rtHz at sf_hot, 28.15 at ss_hot | yes |
| pair_halved_gbw | gbw | 11.60 MHz at ss_hot, 12.09 at sf_hot | no, a listed miss in signoff/pending |
| folding_current_noise | input_noise | no figure at any corner, the servo holding 63 to 91 mV across the inputs | yes |
| dac_swapped | trimmed_offset | 1.746 mV at sample 35, 6 of 40 samples above 0.5 mV | yes |

The halved pair's layout (fc_ota_pair 260.5 um2 against 407.6 um2) was clean in DRC and LVS and passed the layout rule in our own run of the patched tree; CI's fault run judges only the entry's row on the fault's extraction, after the build has run the layout rule.

## Another design

The second target of the tests (tests/cases/sizer/second_target.toml) has a unit count in every row that differs from the default design's. Drawn by `make layout rules DESIGN=build/second`, its core holds MT in one row of 16, MB2/MB5/MC0 in one row of 8, 8 and 8, M11/M12 in one row of 8 a side, M5A/M6A in three rows of 5, 4 and 4 a side, M5B/M6B and MC3/MC4 in one row of 4 a side each, and MB0/MB1/MB7 in two rows of 4, 4 and 4. fc_ota is 143.49 x 309.79 um (44452 um2). tests/test_layout_core.py draws it and holds DRC, LVS and the layout rule clean in every CI run. Our `signoff run build/second/target_second_target.toml` on the tree of commit 7699da0 ended in SIGNOFF PASS with every row of that target met after extraction.
