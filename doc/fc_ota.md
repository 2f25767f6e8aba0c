# Folded-cascode OTA fc_ota

fc_ota is a fully differential single-stage folded-cascode OTA for the first stage of a capacitive MEMS front end. It runs from 3.0 V to 3.6 V with at least 2 pF on each output. The load sets the dominant pole, so there is no compensation capacitor. A lighter load lowers the common-mode loop's phase margin, and with 0.5 pF on each output it fails the specification's 60 deg. The common mode of the outputs is held at VOCM by a continuous-time loop that senses the outputs through two large resistors. A binary-weighted current DAC in the folding nodes trims the offset.

The cell hierarchy is:

| Cell | Contents |
|---|---|
| fc_ota_pair | PMOS input pair M1, M2 with its dummies, in its own n-well on TAIL (see doc/fc_ota_pair.md) |
| fc_ota_sense | the two sense lines from OUTP and OUTN to VCMS and their bridging MIM capacitors, top plates on VCMS |
| fc_ota_dac | trim DAC of split unit halves with PMOS steering switches (see below) |
| fc_ota_core | the OTA with its bias, common-mode sense and error amplifier; the CMFB loop is open between CMFB_OUT and CMFB_IN (layout in doc/fc_ota_core.md) |
| fc_ota | fc_ota_core with CMFB_OUT and CMFB_IN joined, the cell that every bench uses except the common-mode loop probe |

![Schematic of fc_ota_core](fc_ota_schematic.svg)

The figure is drawn by `make schematic` (`albsizer schematic`) from build/fc_ota/fc_ota_core.spice, so the sizes on it are the netlist's.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 3.0 V to 3.6 V; VSS is the substrate |
| INP, INN | input | differential input, common mode 1.2 V in the benches by default |
| OUTP, OUTN | output | differential output; OUTP rises with INP; at least 2 pF on each |
| VOCM | input | output common-mode reference, VDD/2 in the benches by default |
| IBIAS | input | 10 uA into the cell; the pin is the gate of every NMOS mirror |
| TRIM6 to TRIM0 | input | trim code, TRIM6 the sign and TRIM5 to TRIM0 the magnitude, 3.3 V logic |
| CMFB_OUT, CMFB_IN | inout | fc_ota_core only: error amplifier output and controlled-sink gates |

## How it works

**Signal path.** The input pair M1, M2 (55.2/0.8 um a side, 27.5 uA each) folds into the NMOS sinks at FOLDN and FOLDP. NMOS cascodes M7, M8 carry the signal current to the outputs, where PMOS cascodes M9, M10 and PMOS sources M11, M12 load them from above. Both cascodes are wide-swing cascodes at gm/ID 18 (CASCODE_GMID in src/albsizer/search.py), so their saturation voltages stay under 80 mV at tt. The sizer keeps every saturated device at least 0.1 V above its VDSAT at every corner, and doc/sizer.md says how. A rise of INP takes current from FOLDN, so more of the sink current flows through M7 and OUTN falls. The output resistance is the cascoded sinks and sources in parallel with the sense resistors, and the gain is gm1 times that, near 66 dB at tt.

**Sinks.** Each folding node has a fixed sink (M5A, 20 units of 2.98/8 um, gate on IBIAS, 50.5 uA) and a controlled sink (M5B, 3 units of 2.95/8 um, gate on CMFB_IN). The sinks carry the pair's 27.5 uA, the output branch's 27.5 uA and half the DAC current (2.37 uA), 57.4 uA in all. M5B takes whatever the fixed sink leaves over (7.52 uA in the op bench at tt), and the sizer works out that remainder at each corner from the mirrors before it checks M5B's saturation margin. The sinks are long and run at gm/ID near 5, because their flicker noise is as large as the pair's at 100 kHz.

**Common-mode loop.** Two xhigh_po resistors of 0.35/1000 um (7.3 MOhm at tt) sum OUTP and OUTN into VCMS, and a MIM capacitor of 20 x 20 um bridges each of them so that the sense path stays fast. Because VCMS sits at the output common mode whatever the differential swing, the error amplifier never sees more than the common-mode error at its inputs. The error amplifier is a PMOS pair MC1, MC2 in its own well on CTAIL, fed by 15 uA from MC0 and loaded by the NMOS diodes MC3, MC4. MC4 is CMFB_OUT, and its current is mirrored 1:1 into M5B and M6B. When the output common mode rises, MC2 takes more current, M5B and M6B sink more and pull the outputs down. CMFB_OUT is a diode node, so the loop has only the output poles as dominant poles and no gain node at the controlled-sink gates.

**Bias.** IBIAS flows into the diode MB0 (4 units of 2.95/8 um), whose gate voltage drives the fixed sinks and the NMOS mirrors MB1 and MB7. MB1 sets the PMOS gate line VBP through the diode MB2, which biases the tail, the sources, the error amplifier's tail and MB5. The cascode gates come from one long diode each (wide-swing bias): MB4 (4.15/8 um, fed 10 uA by MB5) sets VCASN and MB6 (17.2/8 um in two fingers, fed 10 uA by MB7) sets VCASP. At tt the sizer places the folding nodes 0.167 V and the source drains 0.123 V above the saturation voltages of the sinks and sources (build/fc_ota/design.json). The op bench reads 0.167 V at M5A and 0.109 V at M11 (see the saturation margins below).

**Trim DAC.** TRIM6 selects the side and TRIM5 to TRIM0 weight 1 to 32 units. Every unit is split into two halves of 1/8 um PMOS sources, biased from IBIAS through a 2.37 uA line into a 63-unit diode, so each half carries 37.7 nA. A bit that is low sends its N half to FOLDN and its P half to FOLDP. A bit that is high sends both halves to a common line, COMMON, and the sign switches send COMMON to FOLDN when TRIM6 is high and to FOLDP when it is low. The DAC therefore puts the same total current into the folding nodes at every code, and the sinks are sized for that sum. Every switch is a 1/0.5 um pfet_g5v0d10v5, because the kit gives a fully-on nfet_g5v0d10v5 negative thermal noise. An inverter on each TRIM pin makes the complements that the switches to COMMON need.

A switch whose gate is at VSS passes current into a folding node near 0.47 V, so it sits in moderate inversion and holds its half's drain about a threshold above the folding node (near 1.2 V). The unit sources keep more than 1.5 V across them at 3.0 V, and the switch in series acts as a cascode. Current into FOLDN acts like INP falling, so the servo of op and trim answers with a higher v(INP) - v(INN). TRIM6 high therefore moves the measured offset up by the magnitude. The full scale is 126 half units, 4.75 uA, which the op bench reads as 13.52 mV at the input at tt and 16.50 mV at ss_hot (codes 1111111 and 0111111, our run on the schematic of commit 99d367f). The supply current is the same at all three codes of op within 0.05 uA (tests/test_trim.py).

## Sizes

The sizes come from build/fc_ota/sizes.toml, which `make size` (`albsizer size`, see doc/sizer.md) writes from the device tables, one group for each kind of device. The hand sizes that stood in before the sizer are kept as a test input in tests/cases/sizes/fc_ota_hand.toml. Every MOS group gives w (one device over all its fingers), l, nf and m. `make netlist` stops with a message naming the file, group and key if a group or key is missing or unknown, a size is not positive or a finger is shorter than the device allows, and then no netlist is written.

| Group | Devices | W/L (um) | nf | m |
|---|---|---|---|---|
| pair | M1, M2 (units), dummies | 27.6/0.8 | 4 | 2 a side, 4 dummies |
| tail | MT | 5.4/4 | 1 | 22 |
| sink | M5A, M6A | 2.98/8 | 1 | 20 |
| sink_cmfb | M5B, M6B | 2.95/8 | 1 | 3 |
| cascode_n | M7, M8 | 128.1/1 | 14 | 1 |
| cascode_p | M9, M10 | 298.5/1 | 30 | 1 |
| source | M11, M12 | 5.4/4 | 1 | 11 |
| bias_ref | MB0 | 2.95/8 | 1 | 4 |
| bias_mirror_n | MB1, MB7 | 2.95/8 | 1 | 4 |
| bias_diode_p | MB2 | 5.4/4 | 1 | 4 |
| bias_mirror_p | MB5 | 5.4/4 | 1 | 4 |
| bias_casn | MB4 | 4.15/8 | 1 | 1 |
| bias_casp | MB6 | 17.2/8 | 2 | 1 |
| sense_res | RSP, RSN | 0.35/1000 | | 1 |
| sense_cap | CSP, CSN | 20/20 | | 1 |
| cmfb_tail | MC0 | 5.4/4 | 1 | 6 |
| cmfb_pair | MC1, MC2 | 28.4/1 | 4 | 1 |
| cmfb_load | MC3, MC4 | 2.95/8 | 1 | 3 |
| dac | unit halves, bias line, switches and inverters | 1/8 units, 63-unit diode, 2.8/8 feed, 1/0.5 switches | | |

The netlists are written twice, by the Hdl21 generators in hdl/ and by the Jinja2 templates in templates/, and `make netlist` compares them device by device. sky130-hdl21's resistor and MIM primitives take no w and no m, so hdl/fc_ota_sense.py declares the two kit subcircuits itself. ngspice ignores m on the xhigh_po resistor, so the sizes file allows only one resistor a side.

## Operating point at tt

Printed by `albsizer op` (`make op-point`) on the schematic in build/fc_ota of commit 2323832, from the op bench at code 0000000.

| Node | Voltage (V) |
|---|---|
| FOLDN | 0.469 |
| TAIL | 2.284 |
| VCASN | 1.443 |
| SRCN | 2.907 |
| VCASP | 1.756 |
| VBP | 1.976 |
| IBIAS | 1.174 |
| VCMS | 1.655 |
| CTAIL | 2.746 |
| CMFB | 1.179 |
| OUTP | 1.655 |
| OUTN | 1.655 |

| Device | ID (uA) | gm/ID (1/V) | abs VDS (V) | Vdsat (V) |
|---|---|---|---|---|
| M1 input | 27.50 | 13.2 | 1.815 | 0.116 |
| MT tail | 55.01 | 6.0 | 1.016 | 0.283 |
| M5A sink | 49.39 | 4.9 | 0.469 | 0.302 |
| M5B controlled sink | 7.52 | 4.8 | 0.469 | 0.306 |
| M7 NMOS cascode | 26.86 | 19.1 | 1.186 | 0.072 |
| M9 PMOS cascode | 26.86 | 18.9 | 1.252 | 0.078 |
| M11 source | 26.86 | 6.0 | 0.392 | 0.283 |
| MC0 CMFB tail | 14.80 | 6.0 | 0.553 | 0.283 |
| MC2 error amplifier | 7.70 | 15.1 | 1.567 | 0.108 |
| MC4 CMFB_OUT diode | 7.70 | 4.9 | 1.179 | 0.306 |

The supply current in this run is 171.3 uA (the larger of the two full-scale codes), of which 10 uA is the reference.

### Saturation margins

`albsizer review --saturation` prints the margin above VDSAT of every saturated device at all five corners, once as the sizer predicts it and once as the op bench reads it. The corners are the MOS corners with nominal R and C. Our run on the schematic of commit 99d367f gave (predicted / op bench, in V):

| Devices | tt | ss_hot | ff_cold | sf_hot | fs_cold |
|---|---|---|---|---|---|
| M1 M2 | 1.698 / 1.698 | 1.437 / 1.433 | 1.854 / 1.863 | 1.449 / 1.452 | 1.844 / 1.847 |
| MT | 0.737 / 0.733 | 0.487 / 0.483 | 1.023 / 1.020 | 0.442 / 0.441 | 1.067 / 1.062 |
| M5A M6A | 0.167 / 0.167 | 0.201 / 0.201 | 0.157 / 0.149 | 0.236 / 0.231 | 0.122 / 0.120 |
| M5B M6B | 0.174 / 0.165 | 0.222 / 0.210 | 0.161 / 0.140 | 0.262 / 0.244 | 0.117 / 0.106 |
| M7 M8 | 1.115 / 1.113 | 0.824 / 0.811 | 1.350 / 1.363 | 0.793 / 0.783 | 1.382 / 1.395 |
| M9 M10 | 1.166 / 1.176 | 0.919 / 0.934 | 1.392 / 1.394 | 0.920 / 0.938 | 1.389 / 1.388 |
| M11 M12 | 0.123 / 0.109 | 0.134 / 0.125 | 0.112 / 0.101 | 0.133 / 0.125 | 0.115 / 0.101 |
| MB1 | 1.675 / 1.674 | 1.357 / 1.354 | 2.003 / 2.005 | 1.319 / 1.319 | 2.045 / 2.044 |
| MB5 | 1.589 / 1.573 | 1.160 / 1.141 | 1.990 / 1.976 | 1.230 / 1.217 | 1.924 / 1.905 |
| MB7 | 1.458 / 1.454 | 1.113 / 1.105 | 1.812 / 1.809 | 1.074 / 1.068 | 1.853 / 1.849 |
| MC0 | 0.282 / 0.271 | 0.188 / 0.182 | 0.412 / 0.400 | 0.145 / 0.144 | 0.457 / 0.439 |
| MC1 MC2 | 1.485 / 1.462 | 1.205 / 1.182 | 1.721 / 1.698 | 1.316 / 1.305 | 1.613 / 1.576 |
| DAC units | 2.710 / 1.786 | 2.265 / 1.556 | 3.100 / 2.051 | 2.233 / 1.521 | 3.133 / 2.084 |
| MBN | 1.867 / 1.937 | 1.589 / 1.650 | 2.165 / 2.240 | 1.552 / 1.619 | 2.205 / 2.275 |

The least margin in the op bench is 0.101 V, at M11 and M12 at ff_cold, against the sizer's rule of 0.1 V. The sizer aims 10 mV above the rule (SATURATION_ALLOWANCE in src/albsizer/search.py), because the op bench puts the sinks and sources nearer saturation than the tables do. In this run M5A and M11 sit at most 14 mV nearer than predicted. M5B sits up to 21 mV nearer (at ff_cold), but its least margin is still 0.106 V. The DAC's steering switches hold each half's drain about a threshold above the folding node. The sizer still takes the units' drain at the folding node, so it predicts 0.7 to 1.0 V more margin for them than the op bench reads. The switches moved the other rows by at most 2 mV from the run on commit 2323832.

## Benches

Every bench is a plain ngspice deck in benches/ that instantiates fc_ota as xdut, with a load on each output and the reference current into IBIAS from VDD. The bench conditions are .params whose defaults are the default target's: the load cload (2 pF), the reference iref (10 uA), the input common mode vcmi (1.2 V) and VOCM vocm (VDD/2). op, ac, noise and trim also take the bound of the servo's input vin_max (40 mV, see the bounds below). A corner's params override the defaults, because signoff places its .param lines after the deck's, and the limits file that `albsizer size` writes for a target sets them at every corner. signoff supplies the models, the corner and the cell netlists.

| Bench | Prints | How the DC point is held |
|---|---|---|
| op | idd_ua, vcm_error_mv: the larger of codes 0111111 and 1111111. vos_mv: the servo's differential input v(INP) - v(INN) at code 0000000, which op runs first, in mV with its sign. This is the untrimmed offset that `albsizer offset-check` reads | servo: an ideal source of gain 10^4 drives the differential input from the differential output |
| ac | gain_db at 10 Hz, gbw_mhz where the differential gain crosses 0 dB, at code 0000000 | the same servo through a noiseless low-pass near 1e-10 Hz, open at every measured frequency |
| noise | vn_nv, differential input noise at 100 kHz, the larger of codes 0111111 and 1111111 | as ac; the low-pass uses a G element as its resistor, which has no noise |
| cm_sweep | cm_shift_max_mv, the largest change of the output common mode from its value at zero output while the differential output swings from -2 V to +2 V | open loop: a 15 ms input ramp from 0 to +10 mV and on to -10 mV, slow enough to be static |
| loop_dm | pm_deg and crossover_mhz of the differential loop, at code 0000000 | the loop benches' feedback network: 1 pF with 1 GOhm across it from each output to the opposite input, and 1 GOhm from each input to VCMI, which hold the inputs at (VOCM + VCMI)/2 |
| loop_cm | pm_deg, crossover_mhz and loop_gain_db (at 10 Hz) of the common-mode loop, on fc_ota_core. pm_swing_deg and loop_gain_swing_db of a second copy whose outputs are held apart | the same network; in the second copy the input resistors return to references vd_swing apart |
| swing | vout_ppd_v, the differential output range within 6 dB of the peak incremental gain, and its ends swing_low_v and swing_high_v | open loop: an input ramp from -20 mV to +20 mV in steps of 100 uV, then in steps of 2 uV over the range around the peak |
| startup | settle_us, the latest of the four starts, and each start's | four copies with a flat feedback factor of 1/2 (1 pF with 2 MOhm across it), started from rest by a transient with uic in steps of at most 100 ns |
| trim | vos_untrimmed_mv at code 0000000, trim_code and vos_found_mv found by the calibration search, vos_trimmed_mv its magnitude, and vos_below_mv and vos_above_mv one LSB either side of the found code | the servo of op |

op, ac and noise start the outputs at VOCM with a .nodeset, because under signoff's compatibility mode one mismatch sample in 100 settled at a spurious point with VCMS near 1e15 V (doc/design_review.rst has the run in its section "Offset sigma").

cm_sweep was first written as a DC sweep, but ngspice returned a non-converged point (VCMS at 4e14 V) in the middle of it under signoff's compatibility mode, so the ramp replaced it.

### A linear operating point

op, ac and noise give their figures only from a linear operating point. After every operating point (all three codes in op, both in noise) the deck reads four quantities and holds them against bounds that it sets as parameters. If one is out of bounds, the deck prints a single line that starts with "no figure" and names it, and prints no figure, so signoff fails the row.

| Quantity | Bound (parameter) | Reason |
|---|---|---|
| differential output | at most 5 mV either way (vdiff_max) | the plan's check, kept although the servo alone always meets it |
| servo's differential input, v(INP) - v(INN) | at most 40 mV either way (vin_max) | an offset that the DAC can trim plus the shift of a full-scale code, that is twice the DAC's full scale over gm1 at the default design's worst corner (16.2 mV at ss_hot) with about 20 % margin. It was 20 mV while the placeholder DAC's code moved nothing |
| output common mode minus VOCM | at most 0.1 V either way (vcm_max) | ten times the cm_error limit; past it the common-mode loop no longer holds the outputs |
| each output | from 0.6 V (vout_min) to VDD - 0.5 V (vout_top) | the headroom of the output stack in the plan |

The check runs in this order and reports the first bound that fails. The bounds, their sources and the check are the same lines in all three decks, and the trim bench will take them over. With the servo in place the outputs stay within the common-mode bound of VOCM, so the swing range only fails together with one of the other two.

The differential output within 5 mV of zero was the only check before, and alone it could not fail. The servo's gain of 10^4 keeps the differential output at its correction over 10^4 whatever the input has to absorb, and it says nothing of the common mode. We added 20 uA from VDD into FOLDN of the default design, as a broken DAC could, and ran the decks of commit 92e1ec4 at tt. Both outputs sat at 3.03 V and the servo held 62.3 mV across the inputs, yet the decks printed 173.9 uA, 21.7 nV/rtHz and 16.2 MHz, each a passing figure. The decks of commit c85417b print no figure there. tests/faults/folding_current.patch plants that current in every netlist, tests/test_benches.py checks that op, noise and ac then give no figure, and the signoff fault entry folding_current_noise shows the noise row failing at all five corners (48 to 70 mV across the inputs in the signoff run on the schematic of commit 2323832). A current of 95 % of the DAC's full magnitude (2.25 uA taken from FOLDP into FOLDN) makes the servo hold 12.5 mV at tt in our run on the schematic of commit 67275cb, and op, noise and ac still print every figure. Every run here is ours, on the schematic of the default design of its commit.

A start-up bench can't carry this servo. In our run at tt with the decks of commit bc11da4, a 10 us supply ramp with the servo of op in place stopped at 5.9 us with "Timestep too small" (ngspice named a body node of the DAC's bias line), so the start-up bench closes the loop with resistors and capacitors instead.

cm_sweep holds our own row cm_tracking (at most 10 mV) in signoff/fc_ota.toml. It keeps the second review's first case in CI: sensing that can't follow the upper half of the swing lets the common mode walk up by hundreds of millivolts.

### Loop probes

loop_dm and loop_cm use Tian's probe: a voltage source in series with the loop and a current source into the node on its load side, driven in two AC runs, one injection at a time. From the first run we take Tv, minus the ratio of the voltages on the two sides of the series source, and from the second Ti, minus the ratio of the currents out of the driving side and into the load side. The loop gain is T = (Tv Ti - 1)/(Tv + Ti + 2), which is exact for a single loop with bilateral elements on either side of the break. The phase margin is 180 deg plus the phase of T where |T| falls through 1.

In loop_dm the break is at both outputs, between the pin and its load and feedback network, and the two sides are driven in antiphase, so the probe sees the differential loop alone. The differential current into the loads under current injection is the injected 2 less what the pins draw, and that factor of 2 is where a single-ended formula would go wrong. In loop_cm the break is between CMFB_OUT, the diode of the error amplifier, and CMFB_IN, the gates of M5B and M6B. Both benches check the operating point as op does (without the servo's input bound), and give no figure unless the loop gain at 10 Hz lies within 45 deg of zero phase. A probe of the wrong sense or a misplaced factor turns the loop gain at 10 Hz by about 180 deg, so the check refuses it rather than print a margin.

The second copy in loop_cm holds its outputs apart until the lower one is 50 mV above vout_min (vd_swing of 1.7 V at 3.0 V, 2.0 V at 3.3 V, 2.3 V at 3.6 V), the case of the second review's row 4. Each copy has its own reference current. Our own row pm_common_mode_swing (at least 60 deg) reads it. At 3.0 V the lower output's NMOS cascode is nearly in triode there, and the common-mode loop gain falls from 37 dB to 28 dB at sf_hot while its crossover drops and the margin grows.

`make loop-check` (`albsizer loop-check`) holds both probes at tt against a second computation. The differential margin is compared with the open-loop response times the feedback factor from benches/checks/loop_dm_open.sp, which drives the inputs with the servo of ac and ends each feedback network in a capacitor equal to the input capacitance that a first AC run reads from the input current. The low-frequency common-mode loop gain is compared with a hand calculation from the devices' gm and gds at the operating point: half the error pair's gm into the diode at CMC, M5B's gm, the share of M5B's current that the NMOS cascode passes to the output, and the common-mode output resistance. On the schematic of commit a76d5b7:

| Check | Probe | Second computation | Tolerance |
|---|---|---|---|
| pm_differential at tt | 84.30 deg at 16.751 MHz | 84.27 deg at 16.751 MHz (input capacitance 90.9 fF a side, feedback factor 0.917 at the crossover) | 2 deg |
| common-mode loop gain at 10 Hz, tt | 133.3 (42.50 dB) | 129.5 (error pair 112.6 uS, 26.3 kOhm at CMC, M5B 36.0 uS, share 0.983, 2.47 MOhm) | 20 % |

tests/test_loops.py runs both. It also plants the two faults of tests/faults/ in a copy of loop_dm: the voltage loop gain of the wrong sign (the loop gain at 10 Hz then reads -178 deg and no crossing is found) and the differential injected current counted as 1 (179.999 deg at 10 Hz). Both give no figure, so the comparison fails.

The common-mode output resistance of the loop benches is 2.47 MOhm at tt, not the 30 MOhm of the two cascoded branches. The 1 GOhm resistors move the inputs by half the output common mode and the tail node follows them. The tail's gds (1.5 uS) then changes the pair's current, and each folding node passes a quarter of that change to its output. The loop gain at 10 Hz is therefore 37 to 45 dB over the corners, and the sizer, which counted the branches alone, predicted 60 to 64 dB. It now counts the tail's share (doc/sizer.md). The crossover and the margin depend on the error amplifier's gm over the output capacitance and are not affected.

### Calibration search

trim runs the successive-approximation search that an on-chip state machine would run with a comparator. It reads the offset at code 0000000 and sets TRIM6 when the offset is negative, since TRIM6 high moves it up. It then sets each magnitude bit from TRIM5 down, runs the operating point again, and keeps the bit while the offset has the sign it had at code zero. Each step is an alterparam of the code sources, a reset and an op. signoff keeps a sample's mismatch across reset, so all steps see the same sample. The deck sets no seed, since that would override signoff's. After the search the deck evaluates the signed codes one LSB either side of the found one (where the DAC reaches), and the offset must change sign between them. The deck prints no figure if the operating point at code zero or at the found code is outside the bounds of op.

The code must be found at the temperature and supply at which the part is used. The DAC's step is a fixed current, so its size at the input follows 1/gm1, which rises with temperature (13.52 mV of full scale at tt against 16.50 mV at ss_hot, on the schematic of commit 99d367f). A code found at 27 C and 3.3 V and then held fails the 0.5 mV limit at 125 C and at -40 C. The trimmed_offset figures are for a code found at the corner where it is read.

`albsizer trim` runs the search over signoff's mismatch samples (`signoff sim signoff/fc_ota.toml trim --samples N`, any corner) and writes offsets.csv and histograms.png (code, untrimmed and trimmed offset) in build/trim. At tt it holds the spread of the untrimmed offsets against the sizer's sigma within three standard errors of a sigma from N samples (0.34 for 40). On the schematic of commit 99d367f, 40 samples at tt gave:

| Figure | Value |
|---|---|
| untrimmed sigma, mean | 3.349 mV, -0.115 mV |
| sizer's sigma | 2.633 mV (ratio 1.272, inside 1 +/- 0.34) |
| worst trimmed offset | 0.228 mV (sample 5, code 10), limit 0.5 mV |
| samples whose codes one LSB either side bracket zero | 40 of 40 |
| LSB from those codes | 0.2152 mV on average (0.176 to 0.244) |

The 40 samples are the first 40 of the 100 that `albsizer offset-check` reads (3.067 mV), and 400 samples of the earlier sizing gave 2.651 mV (doc/design_review.rst, "Offset sigma"). The first 40 happen to be wide.

### Swing and start-up

swing sweeps the differential input open loop and takes the gain over each 2 uV step of the sweep. It uses a slow transient ramp in place of a DC sweep, because under signoff's compatibility mode every point of a DC sweep of this OTA fell back to gmin stepping (about 25 points a second). Our own runner, where DC sweeps converge, gave the same vout_ppd_v from both to within 10 uV at the five corners. The deck gives no figure if the gain stays above half its peak up to an end of the sweep or if fewer than 50 steps lie inside the range.

The sweep runs in two passes at the same rate of the ramp. The first takes a point each 100 uV from -20 mV to +20 mV. The second takes every 2 uV step from the coarse peak out to the first coarse step on either side whose gain is under half the coarse peak, and one coarse step beyond. A coarse gain is the mean of the gains of its 50 steps, so that step holds a step under half the peak and the second pass finds the range that 2 uV steps over the whole sweep would find. Where it finds no such step, which takes a gain that rises and falls within one coarse step, it runs again over the whole sweep. On the extracted netlist of the default design, `signoff sim` gave the same three figures from the two passes as from one pass over all 20000 steps at the five corners, to the six digits printed, except vout_ppd_v at ff_cold and fs_cold, which moved by 10 uV in the last digit. A corner took 35 to 51 s in place of 389 to 437 s.

startup is our own check of the design review's start-up finding. Four copies start with OUTP and OUTN each at 0 V or at VDD, every other node at 0 V except the inputs and VCMS, which start where the resistors would hold them for outputs at the rails. Left at 0 V, they would put up to VDD across the feedback and sense capacitors, a charge that only the resistors bleed off. A start has settled when the output common mode lies within 25 mV of VOCM and the differential output within 25 mV of zero, to the end of the run (80 us). The band allows for the static common-mode error. The bench prints no figure if any start settles after 40 us, and our own row startup holds the same bound. The 2 MOhm feedback resistors load the output common mode by about 2 mV. With 10 MOhm the differential error that the pair's gate capacitance leaves after a mixed start decayed in about 10 us instead of 2 us.

The transient takes steps of at most 100 ns, with ngspice's trtol at 1 in place of its default 7. Against steps of at most 20 ns at trtol 7, `signoff sim` on the extracted netlist of the default design at the five corners moved settle_us by at most 2.6 ns (at fs_cold) and the other starts' settle times by at most 1.2 ns, and a corner took 139 to 153 s in place of 425 to 464 s. At trtol 7 the low/low start, which settles within the first microsecond or two while the outputs still move fast, came out 36 ns late at tt, so the bench tightens trtol as well. The settle times are read by linear interpolation between points. A cubic through the points around each crossing moved it by at most 0.15 ns at tt. On the stand-in with time constants of 1 us in tests/test_startup.py, the settle times read up to 0.08 % short, against 0.003 % with steps of 20 ns.

## Figures at each corner

Printed by `albsizer figures` from signoff's values. CI's signoff run judges every row on the netlists that Magic extracts from the layouts, and the first table is from .ci/run on a clean clone of commit 59d7b54 on two cores. doc/fc_ota_core.md sets each extracted figure beside the schematic's, and doc/sizer.md gives the sizer's predictions.

Figures of the signoff run on the extracted layout of commit 59d7b54.

| Row | Unit | tt | ss_hot | ff_cold | sf_hot | fs_cold | Netlist |
|---|---|---|---|---|---|---|---|
| dc_gain | dB | 66.23 | 65.07 | 66.63 | 64.21 | 67.5 | layout |
| gbw | MHz | 18.31 | 14.37 | 22.55 | 14.87 | 21.71 | layout |
| pm_differential | deg | 83.62 | 84.22 | 83.17 | 84.38 | 82.83 | layout |
| pm_common_mode | deg | 73.36 | 74.44 | 73.06 | 74.9 | 72.94 | layout |
| input_noise | nV/rtHz | 17.66 | 21.59 | 15.13 | 21.72 | 15.03 | layout |
| supply_current | uA | 171.1 | 170.7 | 171.5 | 170.6 | 171.6 | layout |
| trimmed_offset | mV | 0.002924 to 0.3209 (40 runs) | not run | not run | not run | not run | layout |
| output_swing | Vppd | 4.093 | 2.932 | 5.06 | 2.86 | 5.091 | layout |
| cm_error | mV | 3.762 | 4.966 | 9.191 | 9.434 | 15.64 | layout |
| cm_tracking | mV | 0.1425 | 8.283 | 0.2017 | 9.251 | 0.2082 | layout |
| pm_common_mode_swing | deg | 73.63 | 76.85 | 73.13 | 77.87 | 73.03 | layout |
| startup | us | 13.24 | 18.15 | 10.44 | 17.43 | 11.39 | layout |

The trimmed_offset figures are for a code found at tt, the corner where it is read. The code must be found at the temperature and supply at which the part is used, because a code found at 27 C and 3.3 V and then held fails the 0.5 mV limit at 125 C and at -40 C (see "Calibration search").

The area row is the bounding box of fc_ota, 43061 um2 against the stretch limit of 25000 um2 (doc/fc_ota_core.md).

Figures of the signoff run on the schematic of commit 99d367f.

| Row | Unit | tt | ss_hot | ff_cold | sf_hot | fs_cold | Netlist |
|---|---|---|---|---|---|---|---|
| dc_gain | dB | 66.22 | 65.09 | 66.58 | 64.2 | 67.5 | schematic |
| gbw | MHz | 18.84 | 14.74 | 23.25 | 15.31 | 22.33 | schematic |
| pm_differential | deg | 84.53 | 85.21 | 84 | 85.39 | 83.65 | schematic |
| pm_common_mode | deg | 73.33 | 74.52 | 73.03 | 75.17 | 72.63 | schematic |
| input_noise | nV/rtHz | 17.68 | 21.63 | 15.14 | 21.74 | 15.05 | schematic |
| supply_current | uA | 171.1 | 170.7 | 171.5 | 170.6 | 171.6 | schematic |
| trimmed_offset | mV | 0.0177 to 0.2282 (40 runs) | not run | not run | not run | not run | schematic |
| output_swing | Vppd | 4.094 | 2.925 | 5.068 | 2.867 | 5.089 | schematic |
| cm_error | mV | 3.797 | 5.016 | 9.44 | 9.195 | 15.3 | schematic |
| cm_tracking | mV | 0.1456 | 8.527 | 0.07051 | 9.413 | 0.1925 | schematic |
| pm_common_mode_swing | deg | 73.65 | 77.05 | 73.1 | 78.2 | 72.72 | schematic |
| startup | us | 13.6 | 19.16 | 10.35 | 17.49 | 11.89 | schematic |

The limits are at least 60 dB, at least 10 MHz, at least 60 deg for both margins, at most 25 nV/rtHz, at most 400 uA and at most 0.5 mV for every one of the 40 trimmed samples at tt. output_swing (at least 4.0 Vppd) and cm_error (at most 10 mV) are stretch rows. cm_tracking (at most 10 mV), pm_common_mode_swing (at least 60 deg) and startup (at most 40 us) are our own rows. Every row but the stretch rows is met at all five corners, on the schematic and after extraction.

output_swing misses at the 3.0 V corners (2.93 Vppd at ss_hot, 2.87 Vppd at sf_hot), as the plan's headroom budget expected. At sf_hot the gain halves with the outputs at about 0.78 V and 2.22 V (swing_low_v and swing_high_v of -1.435 V and +1.435 V), where the cascodes run out of room. The sizer predicted 3.12 and 3.08 Vppd, about 0.2 V more than the bench. cm_error misses at fs_cold (15.3 mV). The hand sizes that stood before the sizer met it (7.7 mV at worst), and doc/sizer.md gives the reason. cm_tracking is met with 9.4 mV at sf_hot, which is a thin margin. At 3.0 V an output at VOCM plus or minus 1 V is past the linear swing, and the common-mode loop has to absorb what the clipped branch loses.

signoff simulates the kit's combined models, whose res_xhigh_po gives each line only its area capacitance to the substrate, half at each end. For the 0.35/1000 um lines that is 31.2 fF a line at tt, or 15.6 fF at each end. The kit's reference model of the same device (res_xhigh_po__base in libs.ref, with the r+c files of libs.tech/ngspice) adds a sidewall term and gives 138.5 fF a line at tt, or 69.3 fF at each end (c_sense_line_model_ff and c_sense_line_ff in build/fc_ota/design.json, both for a whole line). Magic extracts no parasitics of resistor layers, so no signoff step sees the sidewall term. The sizer counts the larger figure (doc/sizer.md), and `albsizer review --sidewall` runs the ac bench through signoff with the difference added at both ends of both lines (one share at each output, two at VCMS). At ss_hot a line has 38.6 fF in the combined models and 161.2 fF with the sidewall term, that is 19.3 fF and 80.6 fF at each end, so the run adds 61.3 fF at each end. Our run on the schematic of commit 2323832 at ss_hot gave:

| Sense lines | gbw simulated (MHz) | gbw predicted (MHz) | pm_common_mode predicted (deg) |
|---|---|---|---|
| combined models | 14.737 | 14.602 | 69.70 |
| with the sidewall term | 14.450 | 14.326 | 71.32 |

The loop_cm probe gives 74.47 deg at ss_hot with the combined models (run above), 4.8 deg more than the sizer's 69.70.

The planted faults are judged on the extraction of their own layouts, since each entry's build remakes the netlists and the layouts. In the CI run of commit 59d7b54 the pair at half width gives a worst input noise of 28.16 nV/rtHz at sf_hot after extraction, which the input_noise entry catches, and a worst GBW of 11.60 MHz at ss_hot, which stays above 10 MHz. The gbw entry is a listed miss in signoff/pending. On the schematic of commit 2323832 the same fault gave 27.14 nV/rtHz and 11.90 MHz. doc/fc_ota_core.md lists every fault's figure.

## Cross-checks

`make gbw-check` (`albsizer gbw-check`) holds the ac bench's GBW at tt against gm1 over 2 pi times the output node's capacitance, from the op bench's gm1 of M2, within 15 %. On the schematic of commit 2323832 it read gm1 = 363.9 uS, 2000 fF of load, 815.2 fF of sense capacitor (the kit's 2.0 fF/um2 and 0.19 fF/um), 15.6 fF of sense line at the output end and 169.3 fF of M8 and M10 drains, which gives 19.30 MHz by hand against 18.83 MHz from the bench (ratio 0.976). tests/test_benches.py runs it, and a load of 4 pF in the hand calculation fails it. `make size-check` holds the sizer's predicted gm1, gbw, input_noise and supply_current against the benches at tt (doc/sizer.md). On the schematic of commit 99d367f it gave the following (predicted against simulated):

| Figure | Predicted | Simulated | Ratio |
|---|---|---|---|
| gm1 (uS) | 358.1 | 363.9 | 0.984 |
| gbw (MHz) | 18.27 | 18.84 | 0.970 |
| input_noise (nV/rtHz) | 18.05 | 17.68 | 1.021 |
| supply_current (uA) | 172.1 | 171.1 | 1.006 |

## Open items

signoff/pending lists every open item with its figure: the halved pair's GBW entry, and as comments the stretch rows output_swing, cm_error and area, which miss. A compact floorplan for the area row, and the views and the datasheet, are the next issues.
