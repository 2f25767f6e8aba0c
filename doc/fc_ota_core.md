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

DRC (the kit's KLayout deck and Magic's full rules) and LVS (Magic and Netgen) pass for all five cells, and the layout rule passes on fc_ota_core and fc_ota. signoff/fc_ota.toml gives fc_ota_core its layout, so CI's signoff run checks it and runs loop_cm on its extraction. fc_ota is given no layout there yet (the reason is in the configuration). The figures below come from our signoff run on the tree of commit 2a1986e with fc_ota's layout line given as well, which ran every bench on the extracted netlists.

| Figure | Value |
|---|---|
| fc_ota_core box | 139.295 x 298.0 um, 41510 um2 |
| fc_ota box | 143.495 x 300.1 um, 43063 um2, against the stretch row's 25000 um2 and the sizer's estimate of 27928 um2 |
| DRC, LVS, extraction of the five cells | 24 s, 6 s, 6 s |

The groups outside the subcells take about 28200 um2 in the drawn core against the sizer's 10959 um2 for them, because the first floorplan leaves the band beside the sense network nearly empty and every row spans the DAC's width. The sizer's factor for those groups stays at 2 until a compact floorplan exists, since fitting it to this cell would move the area ranking of the sizer's candidates.

Extracted wiring capacitance of the mirrored nets (all terminals, and to VSS alone):

| Nets | N side (fF) | P side (fF) |
|---|---|---|
| FOLDN, FOLDP | 127.46 (37.47) | 129.98 (45.61) |
| OUTN, OUTP | 125.70 (20.17) | 126.96 (20.88) |
| SRCN, SRCP | 80.90 | 80.79 |
| INN, INP | 17.18 (5.16) | 17.79 (5.86) |

FOLDP carries 2.5 fF (2 %) more than FOLDN, and 8.1 fF more to VSS alone. We have not traced where the two routes differ yet. The sense lines' ends match as in doc/fc_ota_sense.md.

Every row, extracted beside the schematic of commit 31cc311 (the run named above for the extracted figures):

| Row | Unit | tt | ss_hot | ff_cold | sf_hot | fs_cold |
|---|---|---|---|---|---|---|
| dc_gain | dB | 66.23 / 66.22 | 65.07 / 65.09 | 66.63 / 66.58 | 64.21 / 64.20 | 67.50 / 67.50 |
| gbw | MHz | 18.31 / 18.84 | 14.37 / 14.74 | 22.55 / 23.25 | 14.87 / 15.31 | 21.71 / 22.33 |
| pm_differential | deg | 83.62 / 84.53 | 84.22 / 85.21 | 83.17 / 84.00 | 84.38 / 85.39 | 82.83 / 83.65 |
| pm_common_mode | deg | 73.31 / 73.33 | 74.38 / 74.52 | 73.01 / 73.03 | 74.84 / 75.17 | 72.89 / 72.63 |
| input_noise | nV/rtHz | 17.66 / 17.68 | 21.59 / 21.63 | 15.13 / 15.14 | 21.72 / 21.74 | 15.03 / 15.05 |
| supply_current | uA | 171.1 / 171.1 | 170.7 / 170.7 | 171.5 / 171.5 | 170.6 / 170.6 | 171.6 / 171.6 |
| trimmed_offset, worst of 40 | mV | 0.223 / 0.228 | | | | |
| output_swing (stretch) | Vppd | 4.093 / 4.094 | 2.932 / 2.925 | 5.060 / 5.068 | 2.860 / 2.867 | 5.091 / 5.089 |
| cm_error (stretch) | mV | 3.76 / 3.80 | 4.97 / 5.02 | 9.19 / 9.44 | 9.43 / 9.20 | 15.64 / 15.30 |
| cm_tracking | mV | 0.14 / 0.15 | 8.28 / 8.53 | 0.20 / 0.07 | 9.25 / 9.41 | 0.21 / 0.19 |
| pm_common_mode_swing | deg | 73.58 / 73.65 | 76.81 / 77.05 | 73.08 / 73.10 | 77.83 / 78.20 | 72.99 / 72.72 |
| startup | us | 13.21 / 13.60 | 18.10 / 19.16 | 10.42 / 10.35 | 17.40 / 17.49 | 11.36 / 11.89 |

Every row is met after extraction at all five corners, and no row moves by more than the sizer's guard band. GBW moves most, 2.8 % to 3.0 % lower, from the outputs' extracted wiring (126 fF each, of which 37.6 fF is the plate coupling inside the MIM capacitors that doc/fc_ota_sense.md describes), and the differential margin follows it down by about 1 deg.
