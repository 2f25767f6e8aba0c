# Folded-cascode OTA fc_ota

fc_ota is a fully differential single-stage folded-cascode OTA for the first stage of a capacitive MEMS front end. It runs from 3.0 V to 3.6 V with 2 pF on each output, and the load capacitance sets the dominant pole, so there is no compensation capacitor. The common mode of the outputs is held at VOCM by a continuous-time loop that senses the outputs through two large resistors. A binary-weighted current DAC in the folding nodes trims the offset.

The cell hierarchy is:

| Cell | Contents |
|---|---|
| fc_ota_pair | PMOS input pair M1, M2 with its dummies, in its own n-well on TAIL (see doc/fc_ota_pair.md) |
| fc_ota_dac | trim DAC, a placeholder for now (see below) |
| fc_ota_core | the OTA with its bias, common-mode sense and error amplifier; the CMFB loop is open between CMFB_OUT and CMFB_IN |
| fc_ota | fc_ota_core with CMFB_OUT and CMFB_IN joined, the cell that every bench uses except the common-mode loop probe |

![Schematic of fc_ota_core](fc_ota_schematic.svg)

The figure is drawn by `make schematic` (`albsizer schematic`) from build/fc_ota/fc_ota_core.spice, so the sizes on it are the netlist's.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 3.0 V to 3.6 V; VSS is the substrate |
| INP, INN | input | differential input, common mode 1.2 V in the benches |
| OUTP, OUTN | output | differential output; OUTP rises with INP |
| VOCM | input | output common-mode reference, VDD/2 in every bench |
| IBIAS | input | 10 uA into the cell; the pin is the gate of every NMOS mirror |
| TRIM6 to TRIM0 | input | trim code, TRIM6 the sign and TRIM5 to TRIM0 the magnitude, 3.3 V logic |
| CMFB_OUT, CMFB_IN | inout | fc_ota_core only: error amplifier output and controlled-sink gates |

## How it works

**Signal path.** The input pair M1, M2 (80/1 um a side, 20 uA each) folds into the NMOS sinks at FOLDN and FOLDP. NMOS cascodes M7, M8 carry the signal current to the outputs, where PMOS cascodes M9, M10 and PMOS sources M11, M12 load them from above. A rise of INP takes current from FOLDN, so more of the sink current flows through M7 and OUTN falls. The output resistance is the cascoded sinks and sources in parallel with the sense resistors, and the gain is gm1 times that, near 73 dB at tt.

**Sinks.** Each folding node has a fixed sink (M5A, 32/8 um, gate on IBIAS) and a controlled sink (M5B, 10/8 um, gate on CMFB_IN). The sinks carry the pair's 20 uA, the output branch's 20 uA and half the DAC current. They are long and run at gm/ID near 4.6, because their noise, not the pair's, sets most of the input noise at 100 kHz.

**Common-mode loop.** Two xhigh_po resistors of 0.35/3500 um (about 20 MOhm) sum OUTP and OUTN into VCMS, and a MIM capacitor of 15 x 15 um bridges each of them so that the sense path stays fast. Because VCMS sits at the output common mode whatever the differential swing, the error amplifier never sees more than the common-mode error at its inputs. The error amplifier is a PMOS pair MC1, MC2 in its own well on CTAIL, fed by 20 uA from MC0 and loaded by the NMOS diodes MC3, MC4. MC4 is CMFB_OUT, and its current is mirrored 1:1 into M5B and M6B. When the output common mode rises, MC2 takes more current, M5B and M6B sink more and pull the outputs down. CMFB_OUT is a diode node, so the loop has only the output poles as dominant poles and no gain node at the controlled-sink gates.

**Bias.** IBIAS flows into the diode MB0 (10/8 um), whose gate voltage drives the fixed sinks and the NMOS mirrors MB1 and MB7. MB1 sets the PMOS gate line VBP through the diode MB2, which biases the tail, the sources, the error amplifier's tail and MB5. The cascode gates come from one long diode each (wide-swing bias): MB4 (3/8 um, fed 10 uA by MB5) sets VCASN and MB6 (4/4 um, fed 10 uA by MB7) sets VCASP. At tt they hold the folding nodes 0.17 V and the source drains 0.16 V above the saturation voltages of the sinks and sources (operating point below).

**Trim DAC.** TRIM6 selects the side and TRIM5 to TRIM0 weight 1 to 32 units. Every unit is split into two halves. A unit that is off sends one half to each folding node, and a unit that is on sends both halves to the side that the sign selects. The DAC therefore puts the same total current into the folding nodes at every code, and the sinks are sized for that sum. fc_ota_dac is a placeholder until the trim path is built: its unit halves are 1/8 um PMOS sources biased from IBIAS through a 1 uA line, and each half is wired to its off-state node, so the code has no effect yet. The full scale is 126 half units of 31 nA, 3.9 uA.

## Sizes

The sizes come from specs/fc_ota_sizes.toml, one group for each kind of device, in the format that the sizer will write. Every MOS group gives w (one device over all its fingers), l, nf and m. `make netlist` stops with a message naming the file, group and key if a group or key is missing or unknown, a size is not positive or a finger is shorter than the device allows, and then no netlist is written.

| Group | Devices | W/L (um) | nf | m |
|---|---|---|---|---|
| pair | M1, M2 (units), dummies | 40/1 | 4 | 2 a side, 4 dummies |
| tail | MT | 10/4 | 1 | 8 |
| sink | M5A, M6A | 32/8 | 1 | 1 |
| sink_cmfb | M5B, M6B | 10/8 | 1 | 1 |
| cascode_n | M7, M8 | 20/1 | 2 | 1 |
| cascode_p | M9, M10 | 20/1 | 2 | 1 |
| source | M11, M12 | 10/4 | 1 | 4 |
| bias_ref | MB0 | 10/8 | 1 | 1 |
| bias_mirror_n | MB1, MB7 | 10/8 | 1 | 1 |
| bias_diode_p | MB2 | 10/4 | 1 | 2 |
| bias_mirror_p | MB5 | 10/4 | 1 | 2 |
| bias_casn | MB4 | 3/8 | 1 | 1 |
| bias_casp | MB6 | 4/4 | 1 | 1 |
| sense_res | RSP, RSN | 0.35/3500 | | 1 |
| sense_cap | CSP, CSN | 15/15 | | 1 |
| cmfb_tail | MC0 | 10/4 | 1 | 4 |
| cmfb_pair | MC1, MC2 | 20/1 | 1 | 1 |
| cmfb_load | MC3, MC4 | 10/8 | 1 | 1 |
| dac | unit halves, bias line | 1/8 units, 32-unit diode, 1/8 feed | | |

The netlists are written twice, by the Hdl21 generators in hdl/ and by the Jinja2 templates in templates/, and `make netlist` compares them device by device. sky130-hdl21's resistor and MIM primitives take no w and no m, so hdl/fc_ota_core.py declares the two kit subcircuits itself. ngspice ignores m on the xhigh_po resistor, so the sizes file allows only one resistor a side.

## Operating point at tt

Printed by `make op-point` (`albsizer op`) on the schematic of commit 2ae244f, from the op bench at code 0111111.

| Node | Voltage (V) |
|---|---|
| FOLDN | 0.496 |
| TAIL | 2.291 |
| VCASN | 1.574 |
| SRCN | 2.845 |
| VCASP | 1.514 |
| VBP | 1.959 |
| IBIAS | 1.195 |
| VCMS | 1.652 |
| CTAIL | 2.792 |
| CMFB | 1.193 |
| OUTP | 1.652 |
| OUTN | 1.652 |

| Device | ID (uA) | gm/ID (1/V) | abs VDS (V) | Vdsat (V) |
|---|---|---|---|---|
| M1 input | 19.93 | 15.4 | 1.794 | 0.103 |
| MT tail | 39.86 | 5.8 | 1.009 | 0.291 |
| M5A sink | 31.49 | 4.6 | 0.496 | 0.324 |
| M5B controlled sink | 9.75 | 4.6 | 0.496 | 0.323 |
| M7 NMOS cascode | 19.55 | 13.8 | 1.155 | 0.122 |
| M9 PMOS cascode | 19.55 | 9.5 | 1.193 | 0.198 |
| M11 source | 19.55 | 5.8 | 0.454 | 0.291 |
| MC0 CMFB tail | 19.62 | 5.8 | 0.508 | 0.291 |
| MC2 error amplifier | 9.91 | 12.7 | 1.598 | 0.137 |
| MC4 CMFB_OUT diode | 9.91 | 4.7 | 1.193 | 0.323 |

The supply current is 143.1 uA, of which 10 uA is the reference.

## Benches

Every bench is a plain ngspice deck in benches/ that instantiates fc_ota as xdut with 2 pF on each output, VOCM at VDD/2, the inputs at 1.2 V and 10 uA into IBIAS from VDD. signoff supplies the models, the corner and the cell netlists.

| Bench | Prints | How the DC point is held |
|---|---|---|
| op | idd_ua, vcm_error_mv: the larger of codes 0111111 and 1111111 | servo: an ideal source of gain 10^4 drives the differential input from the differential output |
| ac | gain_db at 10 Hz, gbw_mhz where the differential gain crosses 0 dB, at code 0000000 | the same servo through a noiseless low-pass near 1e-10 Hz, open at every measured frequency |
| noise | vn_nv, differential input noise at 100 kHz, the larger of codes 0111111 and 1111111 | as ac; the low-pass uses a G element as its resistor, which has no noise |
| cm_sweep | cm_shift_max_mv, the largest change of the output common mode from its value at zero output while the differential output swings from -2 V to +2 V | open loop: a 15 ms input ramp from 0 to +10 mV and on to -10 mV, slow enough to be static |

op, ac and noise print their figures only when the differential output sits within 5 mV of zero, so a clipped amplifier gives no figure at all. cm_sweep was first written as a DC sweep, but ngspice returned a non-converged point (VCMS at 4e14 V) in the middle of it under signoff's compatibility mode, so the ramp replaced it.

cm_sweep holds our own row cm_tracking (at most 10 mV) in signoff/fc_ota.toml. It keeps the second review's first case in CI: sensing that can't follow the upper half of the swing lets the common mode walk up by hundreds of millivolts.

## Figures at each corner

Printed by `albsizer figures` from signoff's values of the run below, on the schematic, since fc_ota has no layout yet.

Figures of the signoff run of commit 2ae244f on the schematic of fc_ota.

| Row | Unit | tt | ss_hot | ff_cold | sf_hot | fs_cold | Netlist |
|---|---|---|---|---|---|---|---|
| dc_gain | dB | 73.58 | 71.68 | 74.17 | 71 | 74.84 | schematic |
| gbw | MHz | 18.73 | 14.65 | 22.96 | 15.06 | 22.29 | schematic |
| input_noise | nV/rtHz | 15.93 | 19.97 | 13.3 | 20.1 | 13.19 | schematic |
| supply_current | uA | 143.1 | 142.6 | 143.5 | 142.8 | 143.1 | schematic |
| cm_error | mV | 1.579 | 6.139 | 7.729 | 1.317 | 2.768 | schematic |
| cm_tracking | mV | 0.1277 | 7.351 | 0.009391 | 6.44 | 0.02714 | schematic |

The limits are at least 60 dB, at least 10 MHz, at most 25 nV/rtHz and at most 400 uA, with cm_error a stretch row of at most 10 mV and cm_tracking our own row of at most 10 mV. Every row is met on the schematic at all five corners. The schematic carries none of the sense lines' capacitance to the substrate (about 0.4 pF a side) or the wiring, so gbw at ss_hot will fall after extraction, by about 15 % if the full 0.4 pF appears.

The halved-pair faults run on the schematic (fails = input_noise/schematic and gbw/schematic) and are not caught: with the pair at half width the worst input noise is 24.69 nV/rtHz at sf_hot and the worst GBW 12.18 MHz at ss_hot. Both are listed misses in signoff/pending.

## Cross-checks

`make gbw-check` (`albsizer gbw-check`) holds the ac bench's GBW at tt against gm1 over 2 pi times the output node's capacitance, from the op bench's gm1 of M2, within 15 %. On commit 2ae244f it read gm1 = 306.9 uS, 2000 fF of load, 461.4 fF of sense capacitor (the kit's 2.0 fF/um2 and 0.19 fF/um) and 16.2 fF of M8 and M10 drains, which gives 19.72 MHz by hand against 18.91 MHz from the bench (ratio 0.959). tests/test_benches.py runs it, and a load of 4 pF in the hand calculation fails it.

## Open items

The layout of fc_ota_core and fc_ota, the loop probes (pm_differential, pm_common_mode), the swing bench, the start-up bench, the DAC switches with the calibration search, and the sizer are the next issues. signoff/pending lists every open row with its figure.
