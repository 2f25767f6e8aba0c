# Sizer

`albsizer size` (`make size`) sizes fc_ota from the device tables for a target such as specs/fc_ota.toml. It writes build/fc_ota/sizes.toml, which the netlists and the layout are built from, and build/fc_ota/design.json with its predicted figure for every row at every corner. It runs no circuit simulation. Every figure comes from the tables' operating-point values, interpolated at the node voltages that the sized circuit sets up.

## Target

A target names the limits file it sizes for and adds what the benches hold fixed. The default target is specs/fc_ota.toml.

| Key | Default target | Meaning |
|---|---|---|
| limits | signoff/fc_ota.limits.toml | rows and corners, read from that file and never repeated |
| guard_band | 0.10 | every hard row must hold 10 % inside its limit at its worst corner |
| bench.cload_pf | 2.0 | load on each output |
| bench.vcmi_v | 1.2 | input common mode |
| bench.vocm | "vdd/2" | output common-mode reference |
| bench.iref_ua | 10.0 | reference current into IBIAS |
| sensor.cs_ff, sensor.cp_ff | 100, 50 | sense and parasitic capacitance of the MEMS sensor |

Another target can give its own `[[corner]]` and `[[spec]]` entries in the format of the limits file instead of `limits` (tests/cases/sizer/own_rows.toml is one). An unknown key, a missing value, a row whose figure the sizer cannot predict, a target without a supply_current row or a missing table is an error that names it, and then nothing is written.

## How the devices are sized

The sizer tries 50 load choices, with sinks at L = 8 um with gm/ID of 4, 5, 6, 8 or 10, and sources at L = 4 or 8 um with gm/ID of 4, 5, 6, 8 or 10. For each choice it looks for the lowest pair current, on a grid of 2.5 uA, at which every hard row holds its guard band at every corner and every saturated device keeps its margin. It starts from the current that the gbw row needs at the top of the pair's gm/ID range and steps up by the shortfall of the rows that more current helps (gbw in proportion, input_noise with its square, dc_gain in proportion to its linear shortfall). A step can jump over the current that would have held, so before a choice is given up, every grid current from the first try up to the supply_current row is tried in turn. Of the choices that fit, it keeps those within 15 % of the lowest supply current. Among those it prefers a design with at least 3.0 Vppd of predicted swing at its worst corner, then one inside the area row (or nearer it in steps of 10 % of its limit), then the widest output swing in steps of 0.1 V, then the lower supply current. The swing stands for the headroom that the quiet loads leave, which our own cm_tracking row needs, because the outputs must reach -2 V and +2 V differential at 3.0 V. The floor came with the footprints of the drawn cells (commit 31cc311): with them the area ranking picked sinks at gm/ID 4 with 2.88 Vppd of predicted swing, and that design read 14.55 mV of cm_tracking at ss_hot and could not reach +2 V at sf_hot in our signoff run on its schematic, where the design of sinks at gm/ID 5 (3.08 Vppd) reads 9.4 mV.

The guard band of 10 % is taken on each row in its own unit, and on the linear value of a row in dB. For the default target the sizer holds these bounds at the worst corner:

| Row | Limit | Sized for |
|---|---|---|
| dc_gain | at least 60 dB | 60.83 dB (1100 V/V) |
| gbw | at least 10 MHz | 11 MHz |
| pm_differential, pm_common_mode | at least 60 deg | 66 deg |
| input_noise | at most 25 nV/rtHz | 22.5 nV/rtHz |
| supply_current | at most 400 uA | 360 uA |
| trimmed_offset | at most 0.5 mV | 0.45 mV |
| area (stretch) | at most 25000 um2 | 22500 um2, only for the length of the sense lines |

Stretch rows are predicted and printed but bound nothing. Every device that must stay saturated (the pair, tail, both sinks, both cascodes, the sources, the bias mirrors MB1, MB5 and MB7, the error amplifier's pair and tail, the DAC units and its feed) must sit at least 0.1 V above its saturation voltage from the tables at every corner, with the outputs at VOCM. The cascode bias sets this for the sinks and sources. For the other devices it is a check, and a load choice that misses it is dropped (sources at gm/ID 4 or 5 leave the error amplifier's tail MC0 short at 3.0 V, for example).

When no choice fits, the error names one design, the one inside the supply_current row that comes closest to holding every row. It lists every row that this design misses, with its figure, corner and shortfall. When more current would help those rows, it also names supply_current and the supply that the next grid current would take. For example, tests/cases/sizer/refused_by_supply.toml stops with this error on commit 2323832:

    no sizing holds every row within 81 uA (the supply_current row with its guard band of 10%). The closest design inside that bound, sinks gm/ID 10 at L = 8 um, sources gm/ID 8 at L = 8 um with 5 uA in each input device and 71.14 uA from the supply, misses:
      gbw 1.669 MHz at ss_hot, at least 2 MHz (2.2 with the guard band), short by 24.1%
      input_noise 55.34 nV/rtHz at ss_hot, at most 60 nV/rtHz (54 with the guard band), short by 2.5%
    supply_current stops the search: the next pair current on the grid, 7.5 uA in each input device, takes the supply to 81.82 uA, past 81 uA

| Group | Rule |
|---|---|
| pair | Length and gm/ID (12 to 15 at tt) that put Cgs + (1 + G1) Cgd nearest (2 Cs + Cp) / 3, the optimum of the Sun dissertation (Section 5.1.1, equation 5-4 with eta = 1/3). G1 is the gain from the gate to the folding node, gm1 over the cascode's gm. Fingers of at most 10 um, an even count. |
| tail, source, bias_diode_p, bias_mirror_p, cmfb_tail | one PMOS unit of 2.5 uA at the sources' L and gm/ID, repeated with m |
| bias_ref, bias_mirror_n, sink_cmfb, cmfb_load | one NMOS unit of 2.5 uA at the sinks' L and gm/ID, repeated with m |
| sink | the fixed part of the sink current on the same units, trimmed on the kit's 5 nm grid so that at tt the error amplifier sits balanced |
| cascode_n, cascode_p | L = 1 um at gm/ID 12 (NMOS) and 10 (PMOS) |
| bias_casn, bias_casp | wide-swing bias: the longest single diode whose gate voltage holds each folding node at least 0.1 V above the saturation voltage of both its sinks (M5A and M5B), and each source drain 0.1 V above its source's, at every corner. Where the settled node falls short on the layout grid, the gate is raised by the shortfall and the diode sized again |
| cmfb_pair, cmfb_tail, cmfb_load | PMOS pair at L = 1 um and gm/ID 15. The tail current is set so that the common-mode crossover sits at a third of the mirror pole at tt, then lowered in steps until pm_common_mode holds its guard band |
| sense_res | as long as the area row allows with its guard band, and never shorter than dc_gain needs |
| sense_cap | the smallest square MIM that passes 85 % of the output common mode to VCMS above the sense poles at every corner |
| dac | full scale at 5 offset sigmas at tt, where the trim is run, bias line at half the full scale. A full scale whose LSB would pass 0.25 mV is an error, because fc_ota has no pin for a seventh magnitude bit. The bits' weights are binary, 1 to 32 unit halves a side, and the sizer writes them as dac.units, which both netlists and the layout read |

The offset sigma counts every matched group whose mismatch reaches the differential input: the pair, both sinks, the sources, the DAC's unit halves (63 on each side at code zero) and the cascodes, each weighted by its gm over gm1, and the cascodes further divided by the gain of their local feedback. Every mismatch draw of the kit's models is read from the model files. For the g5v0d10v5 devices that is the threshold alone (sw_mm_vth0 over the square root of W L mult), since their current-factor terms are commented out. The tail, the bias branches and the error amplifier move only the common mode.

## How each row is predicted

| Row | Prediction |
|---|---|
| dc_gain | gm1 times the cascoded sink and source resistances in parallel with the sense resistor, whose value at each corner comes from the kit's xhigh_po model (sheet resistance, temperature coefficients, heads) |
| gbw | gm1 over 2 pi times the load, the MIM bridge, half the sense line's capacitance with its sidewall term and the cascodes' drains |
| pm_differential | crossover with the loop benches' 1 pF feedback, against the folding-node and source-node poles |
| pm_common_mode | crossover of the error amplifier's gm through the mirror, against the mirror, folding-node and source-node poles |
| input_noise | drain noise at 100 kHz of the pair, sinks, sources and cascodes from the tables, plus the DAC units and its bias line at full magnitude, over gm1 |
| supply_current | every branch current that the mirror ratios set from IBIAS |
| trimmed_offset | one LSB at tt, the largest residue that a monotonic search can leave |
| output_swing | differential output at which gm1 times the mean output resistance of the two sides halves, with the cascodes taken into triode along the tables |
| cm_error | the current the error amplifier must supply above its balance, from every mirror at its own drain voltage, over its transconductance |
| area | an estimate from the kit generator's box of every device (footprint.device_box, which `albsizer footprints` holds against Magic within 1 %). The drawn cells set their own factors: the pair 1.29 times its devices' boxes, the DAC 2.64 times, and the sense cell its segments at 0.56 um pitch under its two capacitors. The groups not drawn yet are doubled for rings and spacing, and 15 % is added for routing |

The sense line's capacitance to the substrate is counted at the larger of the kit's two figures. The combined models that signoff simulates give the xhigh_po line an area term only (40.5 fF at each end of a 2600 um line at tt). The kit's reference model of the same device (res_xhigh_po__base in libs.ref, with the r+c corner files of libs.tech/ngspice) adds a sidewall term and gives 179.6 fF at each end. Magic extracts no parasitics of resistor layers, so no signoff step sees the difference, and the sizer counts the larger figure in gbw, both loops and the size of the MIM bridge. `albsizer review --sidewall` runs the ac bench through signoff with the difference added at both ends of both lines and prints gbw beside the sizer's figures (doc/design_review.rst).

The halved-pair prediction sizes nothing anew. It halves the pair's width in the sized design and predicts gbw and input_noise again at every corner.

## The default target

Sized by `make` on commit 2323832 in 35 s on one core. Sinks run at gm/ID 5 and L = 8 um, sources at gm/ID 6 and L = 4 um, and the pair is 55.2/0.8 um a side at 27.5 uA (gm/ID 13.0 at tt, gate capacitance 79.5 fF against the optimum of 83.3 fF). The cascodes run at gm/ID 18 and L = 1 um (128.1 um for M7 and M8, 298.5 um for M9 and M10), because at 3.0 V the outputs must get as near VOCM plus and minus 1 V as the stack allows for our own cm_tracking row. With the cascodes at gm/ID 12 and 10, the design that the same search chose (pair at 30 uA) read 12.0 mV at sf_hot in our signoff run on the working tree before commit 67275cb, past its 10 mV. At gm/ID 18 it reads 9.4 mV. The sense lines are 1000 um, the shortest length that holds dc_gain with its guard band, because the area estimate (27928 um2 with the footprints of the drawn cells since commit 31cc311) is already past the area row.

Predicted (sizer) and simulated (signoff run on the schematic of commit 2323832) figures:

| Row | | tt | ss_hot | ff_cold | sf_hot | fs_cold |
|---|---|---|---|---|---|---|
| dc_gain (dB) | predicted | 66.00 | 62.96 | 67.74 | 62.46 | 68.10 |
| | simulated | 66.22 | 65.09 | 66.58 | 64.20 | 67.50 |
| gbw (MHz) | predicted | 18.27 | 14.33 | 22.76 | 14.94 | 21.91 |
| | simulated | 18.84 | 14.74 | 23.25 | 15.31 | 22.33 |
| input_noise (nV/rtHz) | predicted | 18.05 | 21.91 | 15.33 | 21.96 | 15.20 |
| | simulated | 17.68 | 21.63 | 15.14 | 21.74 | 15.05 |
| supply_current (uA) | predicted | 172.1 | 172.1 | 172.1 | 172.1 | 172.1 |
| | simulated | 171.1 | 170.7 | 171.5 | 170.6 | 171.6 |
| cm_error (mV, stretch) | predicted | 2.34 | 12.73 | 0.03 | 17.21 | 8.96 |
| | simulated | 3.80 | 5.02 | 9.44 | 9.19 | 15.30 |
| pm_differential (deg) | predicted | 81.7 | 82.5 | 81.2 | 82.5 | 81.0 |
| | simulated | 84.53 | 85.21 | 84.00 | 85.39 | 83.65 |
| pm_common_mode (deg) | predicted | 71.1 | 71.3 | 71.4 | 71.4 | 71.1 |
| | simulated | 73.33 | 74.52 | 73.03 | 75.17 | 72.63 |
| output_swing (Vppd, stretch) | predicted | 4.12 | 3.12 | 4.96 | 3.08 | 5.00 |
| | simulated | 4.09 | 2.93 | 5.07 | 2.87 | 5.09 |
| trimmed_offset (mV) | predicted | 0.210 | | | | |
| | simulated, worst of 40 samples | 0.228 | | | | |
| area (um2, stretch) | predicted | 27928 | | | | |

The predicted gbw counts the sense lines' sidewall capacitance, which the simulated schematic doesn't carry (139 fF against 31 fF a line at tt), so it reads 2 to 3 % under the bench. The predicted noise counts the DAC and its bias line at full magnitude, as the noise bench runs it, and reads 1 to 2 % over the bench. The phase margins are predicted from the crossover against the folding-node, source-node and mirror poles, and read 2 to 3 deg under the probes. The swing is overestimated by about 0.2 V at the 3.0 V corners, where the cascodes enter triode sooner than the tables along their operating point suggest. The trimmed offset is predicted as one LSB, the most that a monotonic search leaves; the worst of the 40 samples is 0.228 mV, a little over the mean LSB of 0.215 mV that the codes either side read, because the LSB varies between samples (0.176 to 0.244 mV) with the DAC units' own mismatch. The area has no layout yet, so it stands as a prediction. The simulated figures are from the signoff run on the schematic of commit 99d367f.

The common-mode loop gain (loop_gain_cm_db in design.json) counts the output resistance that the loop benches leave. Their 1 GOhm resistors move the inputs by half the output common mode, the tail node follows, and the tail's gds changes each folding node's current by a quarter of that. This conductance sets most of the common-mode output resistance (2.5 MOhm against 30 MOhm of the cascoded branches at tt). Without it the sizer predicted 60 to 64 dB where loop_cm reads 37 to 45 dB. With it the prediction is 43.9 dB at tt against 42.3 dB from the probe.

cm_error is a difference of currents near 55 uA each, and the prediction misses the simulated figure by up to 9.4 mV. The stretch row is missed on the schematic (15.3 mV at fs_cold). The hand sizes met it (7.7 mV) with branch currents of 20 uA, whose drift between corners is smaller. The common-mode loop's transconductance is bounded by its crossover, so a larger loop gain cannot buy the error down.

input_noise binds. At the worst corners gbw needs gm1 of 225 uS (ss_hot) and input_noise needs 280 uS (sf_hot). With the pair at the SNR optimum, the pair's own noise and the sinks' share the largest part (13.9 and 14.0 nV/rtHz at sf_hot, sources 7.0, DAC at full magnitude 6.7). Quieter loads would not bring gm1 down to what GBW needs, so no degeneration was added. The sizer has no degeneration resistors to offer for a target that needs them.

The least predicted saturation margin is 0.112 V (the sources at ff_cold). The cascode bias aims 10 mV above the rule, because the op bench puts the sinks and sources up to 22 mV nearer saturation than the tables do (the sources and fixed sinks up to 14 mV, the controlled sinks up to 22 mV). More would cost the swing that cm_tracking needs. `albsizer review --saturation` on commit 2323832 read 0.101 V at worst in the op bench (the sources at ff_cold and fs_cold), and 0.104 V for the controlled sinks at fs_cold, which had 0.080 V before the sizer counted their current at each corner.

The predicted offset sigma is 2.63 mV at tt, of which the pair gives 2.55, the sources 0.50, the fixed sinks 0.37, the controlled sinks 0.14 and the DAC halves and cascodes less than 0.07 each. `albsizer offset-check` read 3.07 mV over 100 mismatch samples at tt on the schematic of commit 2323832 (ratio 1.165, doc/design_review.rst). The DAC full scale is 13.3 mV at tt and the LSB 0.210 mV.

## Halved input pair

| Row | Clean, simulated | Halved, predicted | Halved, simulated (fault run) | Limit | Caught |
|---|---|---|---|---|---|
| gbw | 14.74 MHz at ss_hot | 11.72 MHz at ss_hot | 11.90 MHz at ss_hot | 10 MHz | no |
| input_noise | 20.80 nV/rtHz at sf_hot | 28.25 nV/rtHz at sf_hot | 27.14 nV/rtHz at sf_hot | 25 nV/rtHz | yes |

The fault runs are those of the signoff run of commit 2323832. tests/faults/pair_halved.patch makes the sizer write the halved pair, and signoff's two fault entries build the netlists from it. The gbw entry stays a listed miss in signoff/pending, as the sizer predicted, because the design is not weakened to catch it.

## Checks

- `make size-check` (`albsizer size-check`), part of `make`, runs the op, ac and noise benches at tt on the sized schematic, with the target's bench values, and holds gm1, gbw, input_noise and supply_current against the predictions within 15 %. On commit 99d367f it read 358.1 against 363.9 uS, 18.27 against 18.84 MHz, 18.05 against 17.68 nV/rtHz and 172.1 against 171.1 uA.
- tests/test_sizer.py repeats that check on a fresh sizing, holds the halved-pair prediction against benches on a halved netlist (each figure within 15 % and moving the same way), and shows that a prediction scaled by 2 or by 1/2 fails. It also checks the interpolation against pygmid's Lookup, the kit's sense line against ngspice runs (resistance and end capacitance in the combined models, and the end capacitance with the sidewall term in the reference models), the worst-corner, saturation and design choices in either order of their inputs, and the guard band of a gain row on either side of 10 % of the linear gain.
- The search and its refusals run on targets of our own in tests/cases/sizer/: GBW at tt on either side of the reach of the tables within 360 uA (35 MHz is sized, 36 MHz stops with an error that names gbw, one design and supply_current, and writes nothing), a low-power target whose only fitting currents lie between the first try and the scaled step (skipped_current.toml, sized at 5 uA a side), one that the supply_current row stops (refused_by_supply.toml) and one that no current can help (refused_by_offset.toml, whose error does not name supply_current).
- `albsizer review --sidewall` runs the ac bench through signoff with and without the sense lines' sidewall capacitance, and the test holds the simulated change of gbw against the predicted one within 2 %.
- tests/test_targets.py sizes the second target (tests/cases/sizer/second_target.toml, 3 pF loads, 20 uA reference) and holds its signoff figures at tt against its own rows and its predictions within 15 %.

The sizer interpolates the pygmid-format tables itself, slicing the grid at one length and drain and body voltage first, because a sizing makes tens of thousands of lookups. Its values agree with pygmid's Lookup to 1e-9.

The code follows the flow. lookup.py reads and interpolates the tables, target.py reads a target's rows and corners, predict.py sets up the operating point and predicts every figure at one corner (with mismatch.py for the offset and footprint.py for the device geometry and area), search.py finds the sizes, and sizer.py writes the sizes, design.json and the target's signoff files (signoff_files.py).
