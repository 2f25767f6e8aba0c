# Device tables

The sizer works from gm/ID tables of the two thick-oxide devices, nfet_g5v0d10v5 and pfet_g5v0d10v5. `albsizer tables` builds one table for each device at each process corner (tt, ss, ff, sf, fs) and temperature (-40, 27 and 125 C), 30 in all, from batch ngspice runs on the kit's combined models. The tables are written in pygmid's format, so pygmid's `Lookup` reads them and interpolates between grid points. pygmid 1.2.12 works on Python 3.11 with NumPy 2, so no other package stands in for it.

| Command | Tables | Where |
|---|---|---|
| `make tables` (`albsizer tables --plot`), also part of `make` | all 30, with charts | build/tables/DEVICE-CORNER-TEMP.pkl, build/tables/plots/ |
| `make spec-tables` (`albsizer tables --spec specs/fc_ota.toml`) | the 10 at the specification's corners | build/tables/ |
| `albsizer tables --device D --process P --temp T` | a selection | build/tables/ |

A file is named after its device, corner and temperature, with m for a minus sign (nfet_g5v0d10v5-ff-m40.pkl).

## Grid

| Axis | Values |
|---|---|
| L | 0.5, 0.8, 1, 1.5, 2, 3, 4, 6 and 8 um |
| VGS | 0 to 3.3 V in steps of 50 mV |
| VDS | 0 to 3.3 V in steps of 100 mV |
| VSB | 0, 0.25, 0.5, 0.75 and 1 V |

Every device is drawn at the reference width of 10 um with one finger, and its drain and source areas, perimeters and squares follow the netlists' rule (0.29 um of diffusion beyond the gate). The kit's models are binned in width as well as length, so the sizer keeps its finger width at 10 um and scales with fingers and multipliers. For a PMOS the voltages are magnitudes, so VSB is the well above the source.

## Contents

| Key | Meaning | Unit |
|---|---|---|
| ID | drain current at W = 10 um | A |
| GM, GMB, GDS | gate, body and output conductance | S |
| VT, VDSAT | threshold and saturation voltage, as magnitudes | V |
| CGG | gate capacitance, intrinsic plus the gate-source and gate-drain overlaps | F |
| CGS, CGD | gate-source and gate-drain capacitance, overlap included | F |
| CDD | drain capacitance: intrinsic, gate-drain overlap and drain junction | F |
| SID | drain noise current density at 100 kHz, flicker and thermal together | A^2/Hz |
| STH | the part of SID that is not flicker noise (channel thermal noise and the series and body resistors) | A^2/Hz |
| AVT | the kit's sw_mm_vth0 for the device | V um |

The grid is stored as L, VGS, VDS and VSB, and the file also holds W, NFING, TEMP (in kelvin, as pygmid's `gamma` expects), TEMPC, CORNER, DEVICE, KIT, FNOISE and INFO. ID/W, gm/ID and fT come from ratios, for example `look_up("GM_ID", ...)` or GM / (2 pi CGG). ngspice reports the intrinsic capacitances without the overlaps, so the overlaps are added when the table is written. In a 10/1 um device in saturation the overlaps are about a quarter of CGG, so leaving them out would raise fT by about a third.

Noise figures are power densities, so they scale with width at a fixed current density. `Table.input_noise` refers them to the gate, as the flicker and the thermal part of the input noise at 100 kHz (SID and STH over GM squared), which is what the noise budget adds up. The flicker exponent of these models is below one (0.89 in several nfet bins), so a figure at 100 kHz should not be scaled to another frequency as 1/f. pygmid's `fco` expects a flicker density at 1 Hz, which the tables don't hold. The kit gives a fully-on nfet_g5v0d10v5 a negative thermal noise. The tables keep the models' values, so STH, and where flicker noise is small SID too, are negative for an NMOS in the triode region with a high VGS. In the tables that `make benchmark` built on 2026-12-19 this holds for 495 of the 102,510 points of nfet_g5v0d10v5 at tt and 27 C (for example -7.3e-24 A^2/Hz at L = 1 um, VGS = 3.3 V and VDS = 0) and for 1,480 at ff and -40 C, all with VGS of 1.85 V or more and VDS of 0.7 V or less, and none in saturation. The pfet_g5v0d10v5 tables have no negative noise.

### Mismatch

The mismatch coefficients are read from the kit's global model parameters (`sw_mm_vth0_sky130_fd_pr__DEVICE`) each time tables are built, and a missing or garbled entry stops the build. The models draw each device's threshold shift with a sigma of AVT / sqrt(W L mult), W and L in um.

| Device | AVT |
|---|---|
| nfet_g5v0d10v5 | 8.2 mV um |
| pfet_g5v0d10v5 | 12 mV um |

The difference of a matched pair has sqrt(2) times that sigma, so the 80/1 um PMOS pair of fc_ota has 12 mV um x sqrt(2 / 80) = 1.9 mV.

## How a table is made

One ngspice run makes one table, in its own folder under build/tables/run/, with one thread. The deck (templates/device_sweep.sp.j2) holds one device for each pair of length and drain voltage, 306 in all, each with its own drain source. For each VSB, a DC sweep of the common gate gives the operating-point values of every device at once. Then a noise analysis at 100 kHz runs for each gate and body voltage. All drain sources return through one zero-volt source, whose current is the output of the noise analysis, so each device's drain noise reaches the output at a gain of one and ngspice reports it as that device's share, split into flicker and the rest. Noise is read as power densities (`set sqrnoise`), so the negative thermal part described above comes through as a number.

Runs go in parallel, one ngspice process a worker, as many as the cores the process may use unless `--workers` says fewer. The first failure stops the other runs and names the device and corner. Each table is written to a temporary file and renamed, so a failed or interrupted build leaves no partial table.

## Checks

tests/test_tables.py rebuilds a coarse slice (tt, 27 C, L = 1 and 8 um, VGS in 0.3 V and VDS in 0.55 V steps, VSB = 0 and 1 V) and compares it with tests/cases/tables/reference_tt_27.json, which tests/cases/tables/make_reference.py wrote. The same test compares one entry of each kind with a second ngspice deck written separately, in which gm, gds and CGG come from an AC analysis at 1 MHz, ID from an operating point, and the noise from a noiseless 1 kOhm transimpedance stage that holds the drain. The thermal floor of that deck is worked out by hand from its noise at 10 MHz, 100 MHz and 1 GHz, removing the flicker part that still falls by the same factor each decade. The tolerance is 2 %. This run of the comparison was made on 2026-12-19 at L = 1 um, VDS = 1.65 V and VSB = 0 at tt:

| Entry | nfet, VGS = 1.2 V: table | direct | pfet, VGS = 1.5 V: table | direct |
|---|---|---|---|---|
| gm/ID (1/V) | 4.554 | 4.519 | 3.574 | 3.532 |
| gm/gds | 171.3 | 171.3 | 59.38 | 59.38 |
| fT (GHz) | 2.676 | 2.665 | 1.373 | 1.366 |
| SID (A^2/Hz) | 6.008e-22 | 6.008e-22 | 2.291e-23 | 2.291e-23 |
| STH (A^2/Hz) | 9.684e-24 | 9.685e-24 | 1.691e-24 | 1.693e-24 |

GM in the tables is the operating-point gm of the device inside its drain and source diffusion resistance, as ngspice reports it. The AC analysis sees the gm at the terminals, which that resistance lowers by about 1 %, so gm/ID differs by that much. gds falls by the same factor, so gm/gds agrees. The test also shows that a halved CGG or a doubled SID falls outside the tolerance.

## Noise of the plan's device groups

These figures were looked up in the tables that `make benchmark` built on 2026-12-19, at VDS = 1 V and VSB = 0, with widths scaled from the 10 um reference. They are close to the single-device runs that the plan's noise budget was built on.

| Device group | tt, 27 C | ss, 125 C |
|---|---|---|
| nfet 20/2 um at 48 uA, drain noise at 100 kHz | 7.3 pA/rtHz (2.5 of it thermal) | 6.4 pA/rtHz |
| nfet 20/2 um at 40 uA | 6.5 pA/rtHz | 5.8 pA/rtHz |
| nfet 40/8 um at 50 uA | 2.7 pA/rtHz | 2.6 pA/rtHz |
| pfet 80/1 um at 20 uA, gm and gm/ID | 298 uS, 14.9 | 241 uS, 12.0 |
| pfet 80/1 um at 20 uA, input noise at 100 kHz (flicker, thermal) | 7.3 nV/rtHz (4.6, 5.6) | 8.8 nV/rtHz (5.1, 7.2) |

A diode-connected pfet of 10/1 um at 5 uA needs |VGS| = 1.03 V at ss and 125 C in the tables, against the 1.05 V of the second review's one-device run.

## Build time and size

A table takes about 50 s when two run at once, most of it in the 335 noise analyses and in setting up the 306 instances of the kit's subcircuit. A table file is 9.8 MB, so the full set takes 295 MB.

| Run (2026-12-19) | Cores | Tables | Time |
|---|---|---|---|
| `make benchmark`, from an empty build folder | 8 | the specification's 10 | 174 s |
| `make benchmark`, from an empty build folder | 8 | all 30 | 364 s |
| `.ci/run` on a clean clone under `taskset -c 0,1`, at a commit whose `make` built only the specification's corners | 2 | the specification's 10 | 264 s |
| `taskset -c 0,1 make tables` from an empty build/tables | 2 | all 30 | 788 s |

With eight runs at once each table takes about 85 s, so eight cores are only about twice as fast as two.
