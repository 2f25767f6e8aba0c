Design review of the folded-cascode OTA
=======================================

The first plan of fc_ota was read by three reviewers who had only the requirements. Their findings,
with the failing case each one showed, changed the plan as below. The first four were found by all
three independently. The review records that the sink noise and the redrawn mismatch were reproduced
with ngspice runs, and that the mismatch coefficients were read from the kit's global model parameters.
This project has not repeated those runs yet.

.. list-table::
   :header-rows: 1
   :widths: 18 30 8 24 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - NMOS sink flicker noise was missing from the noise budget
     - At ss_hot with an 80/1 pair at 20 uA (gm1 of 248 uS), 20/2 sinks at 40 uA add 4.2 to 6.6 pA/rtHz at
       100 kHz, which is 24 to 32 nV/rtHz at the input and 28 to 34 nV/rtHz in all, against 25.
       Even 8 um sinks leave about 20 nV/rtHz, so noise rather than GBW sets gm1.
     - high
     - Long (up to 8 um), low gm/ID sinks and sources, degenerated where needed. The noise budget is built
       from the tables' 100 kHz noise of every device group, and gm1 is the larger of what GBW and noise need.
     - Device tables issue (100 kHz noise against a direct .noise run), sizing issue (predicted against
       simulated noise at tt), input_noise row after extraction at all corners.
   * - The halved input pair may not fail gbw
     - Once noise binds, gm1 near 200 uS gives 13.6 to 16 MHz at ss_hot. Halving the pair costs 16 % to 19 %
       of gm and still leaves 10.9 to 13 MHz.
     - high
     - The sizer predicts both fault entries from the sized design. The loads are made quiet so that noise
       does not push gm1 above what GBW needs. An entry that stays uncaught is a listed miss with its
       figures, and the design is not weakened to catch it.
     - Trim and faults issue (two fault entries, input_noise and gbw), sizing issue (the printed prediction).
   * - The rule for the swapped DAC bits chose a pair whose swap cannot fail
     - Swapping the most used bits (TRIM[1:0] or TRIM[2:1]) leaves at most 2^k - 2^j + 1 LSB after the
       search, under 0.5 mV. Replays over 2000 seed sets caught it in 4 % to 50 % of the sets.
     - high
     - The pair is chosen by replaying the swapped search on the clean run's 40 untrimmed offsets, and must
       leave several samples well above 0.5 mV. The patch names the pair and those samples.
     - Trim and faults issue (replay script with its tests, the trimmed_offset fault entry, replay residuals
       against the fault run).
   * - The untrimmed offset was budgeted at 1 mV
     - The kit's sw_mm_vth0 (12 mV um for the PMOS, 8.2 mV um for the NMOS) gives 1.9 mV for the 80/1 pair
       alone and 2.3 to 3 mV in all. A 2 uA DAC spans only about +/-2.5 sigma, so one sample of 40 falls
       outside in 8 % to 63 % of seed sets.
     - medium
     - The sizer reads the mismatch coefficients from the kit's models and sets the DAC full scale to
       5 sigma times gm1 (about 4 uA), with an LSB of at most 0.25 mV and one more bit if needed.
     - Device tables issue (coefficients read from the models), trim issue (predicted sigma against the
       40 untrimmed offsets, trimmed_offset row).
   * - Plain ngspice draws new mismatch at every reset
     - Without ``.option seed``, two devices drew 229.70 and 229.44 uA, then 228.61 and 229.57 uA after
       alterparam and reset. With the seed set the same sample came back.
     - medium
     - Studies outside signoff run through ``signoff sim ... --samples N`` or write the sample's seed into
       the deck. benches/trim.sp sets no seed of its own.
     - Trim issue (two resets at the same code give the same offset).
   * - The output swing could not come near 4.0 Vppd
     - At 3.0 V with VOCM fixed at 1.65 V only 0.85 V was left above the common mode. Stacked-diode cascode
       bias costs about one threshold at each rail, and undegenerated CMFB pairs stay linear over only about
       +/-0.2 V, so the common-mode loop loses gain at large swings.
     - low (stretch row)
     - VOCM is VDD/2 in every bench, the cascodes get wide-swing bias and the CMFB pairs are source
       degenerated. The headroom budget was restated.
     - Loop and swing issue (output_swing and cm_error stretch rows at all corners).

The reviewers also worked through the supply current (170 to 180 uA against 400 uA), the DC gain (well
above 60 dB), the folding-node and CMC poles (both phase margins well above 60 deg at a feedback factor near
0.9), the input headroom at VCMI of 1.2 V and at the 1.425 V of the loop benches, start-up of the CMFB from
either rail, the absence of a zero-current state in the bias, m and mult written alike, and the CI time
(about 120 signoff runs of 10 to 12 s of model loading each, about 13 minutes on 2 cores), and reported
them sound. The start-up bench repeats the start-up check by simulation (section "Start-up" below).

Second review
-------------

The plan was read again after the first landing. Rows 1 to 3 came in as cases of a later review issue,
found by reading alone, and rows 4 to 6 came from one more reviewer of the changed plan. All six held
for the plan as it then stood, and the plan was changed to answer them.

.. list-table::
   :header-rows: 1
   :widths: 22 32 8 38

   * - Finding
     - Failing case
     - Severity
     - Fix
   * - PMOS difference pairs in the CMFB can't follow the upper half of the swing
     - At 3.0 V with VOCM at 1.5 V, OUTP at 2.5 V would need the sensing PMOS source near 3.5 V. That pair
       stops about 0.3 V above VOCM, the common mode walks up and OUTP clips near 2.6 Vppd.
     - high
     - Two xhigh_po sense resistors near 20 MOhm, bridged by MIM capacitors, feed an error amplifier whose
       inputs sit at VDD/2 for any swing.
   * - Trim current moves the output common mode, and op named no trim code
     - 4 uA into one folding node leaves 2 uA a side for the CMFB, 50 to 200 mV of common-mode shift, and an
       op bench at code zero sees none of it.
     - high
     - Each DAC unit is split in halves that go one to each side when off and both to the signed side when
       on, so the sum into the folding nodes is constant. op runs at both full-scale codes.
   * - The noise bench could run at zero trim magnitude
     - Code 1000000 has no magnitude, so the DAC bias line adds nothing; at full scale it adds about
       11.5 nV/rtHz through 200 uS, and a design at 22.5 nV/rtHz would really have 25.3.
     - high
     - The noise bench runs 0111111 and 1111111 and prints the larger figure; the sizer budgets the DAC and
       its bias line at full magnitude.
   * - A gain node at CMC gives the common-mode loop two integrating poles
     - About 0.7 kHz at the outputs and 0.35 MHz at CMC leave about 2 deg at a 10 MHz crossover, and a
       series RC needs 4 to 8 pF.
     - high
     - A wideband error amplifier with diode loads mirrored into the controlled sinks, crossover near a
       third of the mirror pole.
   * - op and noise benches had no linear operating point at full-scale codes
     - 4 uA of differential DAC current is 13 to 20 mV at the input, so an open-loop bench sits clipped.
     - medium
     - op and noise hold DC with a bench servo, noiseless and low-passed in noise, and check that the
       differential output is near zero before printing.
   * - The GBW budget left out the sense network
     - About 0.4 pF of line capacitance and 0.5 pF of bridging capacitor a side give about 2.85 pF at the
       high-C corner, where 160 uS reaches only 8.9 MHz.
     - low
     - The sense network is counted in the GBW budget and in the halved-pair prediction.

What this project has run so far
--------------------------------

The input pair cell fc_ota_pair is built. Its netlist is cross-checked between Hdl21 and Jinja2
(``make netlist``), and its layout is judged by signoff (drc, lvs, pex) and by our layout rule
(``make rules``).

The device tables (``make tables``, doc/device_tables.md) repeat three of the review's figures:

- The sink noise of the first finding. At tt the tables give 7.3 pA/rtHz at 100 kHz for a 20/2 um
  nfet_g5v0d10v5 at 48 uA and 2.7 pA/rtHz for a 40/8 um one at 50 uA, against the review's 6.6 and
  2.5 pA/rtHz. At ss and 125 C, 20/2 um sinks at 40 uA give 5.8 pA/rtHz, inside the review's 4.2 to 6.6.
  The tables' noise agrees within 0.1 % with a separate .noise run of one device (tests/test_tables.py).
- The mismatch coefficients of the fourth finding, read from the kit's global model parameters:
  8.2 mV um for nfet_g5v0d10v5 and 12 mV um for pfet_g5v0d10v5.
- The headroom figure behind row 1 of the second review. A diode-connected 10/1 um pfet_g5v0d10v5 at
  5 uA needs |VGS| = 1.03 V at ss and 125 C in the tables, against 1.05 V in the review's own run.

The whole OTA was first built as a schematic (doc/fc_ota.md) with hand sizes, now kept in
tests/cases/sizes/fc_ota_hand.toml, and a placeholder trim DAC whose split units are wired in their off
state. These runs answer the rows of the second review that it covers. All are on the schematic of the
hand sizes at commit 2ae244f.

- Row 1, common-mode sensing. ``make cm-sweep`` and the signoff run swing the differential output from
  -2 V to +2 V with an open-loop input ramp. At ss_hot (3.0 V) both outputs reach the ends of the
  range, and the output common mode moves by at most 7.35 mV from its value at zero output (6.44 mV at
  sf_hot, under 0.13 mV at the 3.3 V and 3.6 V corners). The figure is our own row cm_tracking
  (at most 10 mV) in signoff/fc_ota.toml, so the case is judged in every CI run.
- Row 2, trim current and the common mode. ``albsizer review`` adds the plan's 4 uA full scale into
  FOLDN alone, as a DAC with unsplit units would at full scale. cm_error then reads 36.0 mV at tt and
  36.1 mV at ss, against 1.67 mV and 6.00 mV with the split units, so the case holds for unsplit units
  and the split fixes it. The op bench prints the larger cm_error of codes 0111111 and 1111111, and
  tests/test_benches.py checks that it picks the larger in either order. The placeholder has no
  switches, so both codes read the same until the trim issue builds them.
- Row 3, noise at full magnitude. ``albsizer review`` also moves every DAC half to FOLDN, as code
  1111111 will. The input noise rises from 15.80 to 17.18 nV/rtHz at tt and from 19.84 to
  21.55 nV/rtHz at ss, 125 C and 3.0 V (typical R and C), so the DAC and its bias line add 6.8 and
  8.4 nV/rtHz at full magnitude. The noise bench runs both full-magnitude codes and prints the larger,
  and the sizer issue must count this in its budget.
- Row 5, linear operating point. op and noise hold DC with a bench servo, noiseless and low-passed in
  noise. They printed nothing unless the differential output was within 5 mV of zero, a check that the
  servo always met; the next section gives the conditions added to it.
- Row 6, sense network in the GBW budget. ``make gbw-check`` holds the ac bench's GBW at tt against gm1
  over the output capacitance with the 461 fF sense capacitor in it: 19.72 MHz by hand against
  18.91 MHz simulated. On the schematic gbw is 14.65 MHz at ss_hot.

With the hand sizes and the pair at half width, the worst input noise was 24.69 nV/rtHz (sf_hot) and the
worst GBW 12.18 MHz (ss_hot), so neither fault entry was caught.

The sizer (doc/sizer.md) now sizes the OTA from the device tables. These runs are on the sizer's design
at commit be805ad, by ``make`` and by signoff on the schematic.

- First review, sink noise. The sizer builds the noise from the tables' 100 kHz noise of every device
  group. At tt it predicts 17.76 nV/rtHz without the DAC bias line (which the placeholder makes common
  mode) against 17.31 nV/rtHz from the noise bench (``make size-check``), and 22.4 nV/rtHz at sf_hot
  with the line at full magnitude against 21.26 nV/rtHz simulated without it. input_noise binds: it
  needs gm1 of 269 uS at sf_hot, where gbw needs 185 uS at ss_hot. The pair, sized for the sensor's SNR
  optimum, now carries the largest share (14.2 nV/rtHz at sf_hot), with the sinks close behind (14.3).
- First review, halved pair. The sizer predicts 13.16 MHz at ss_hot and 28.86 nV/rtHz at sf_hot for
  the halved pair. The fault runs read 12.78 MHz and 27.62 nV/rtHz, so the input_noise entry is caught
  and the gbw entry is a listed miss in signoff/pending.
- First review, offset budget. The sizer reads sw_mm_vth0 from the kit and predicts an offset sigma of
  2.68 mV. It sets the DAC full scale to 5 sigma at tt (13.4 mV, 4.4 uA) with an LSB of 0.212 mV. The
  40 untrimmed samples come with the trim issue.
- Second review, row 1. cm_tracking holds on the sized design at all five corners (at most 7.4 mV, at
  sf_hot), and both outputs reach -2 V and +2 V differential at ss_hot and sf_hot. The sizer chooses,
  among designs within 15 % of the lowest supply current, the one with the widest predicted swing.
- Second review, row 3. The sizer's noise budget holds the DAC units and their bias line at full
  magnitude: 5.6 nV/rtHz at tt and 7.0 nV/rtHz at sf_hot, with the bias line at half the full scale.
- Second review, row 4. The error amplifier's current is set so that the predicted common-mode
  crossover (3.8 MHz at tt) sits at a third of the mirror pole (11.0 MHz). The loop probe of a later
  commit (section "Loop probes" below) measures the loop.
- Second review, row 6. The sizer counts the bridging capacitor and the line's own capacitance in gbw
  and in the halved-pair prediction. Its GBW at tt is 20.26 MHz against 19.91 MHz from the ac bench.
  The kit's xhigh_po model carries the line's capacitance as an area term only, half at each end
  (81 fF for the sized 2600 um line at typical C), and Magic extracts no parasitics of resistor layers.
  The review's 0.4 pF a side included the line's fringe, which neither the schematic nor the extracted
  netlist carries.

Linear operating point of the benches
-------------------------------------

The check of row 5 could not fail. The servo's gain of 10^4 holds the differential output at its
correction over 10^4, so the output sat within 5 mV of zero whatever the input had to absorb, and the
common mode was not looked at. We put 20 uA from VDD into FOLDN of the default design, as a broken DAC
could, and ran the decks of commit 92e1ec4 at tt. Both outputs sat at 3.03 V and the servo held
62.3 mV across the inputs, while the decks printed 173.9 uA, 21.7 nV/rtHz and 16.2 MHz, all passing
figures.

op, noise and ac keep that check, and now print their figures only when also the servo's input is
within 20 mV (the DAC's full scale at the input at the worst corner, 16.3 mV at ss_hot, with about
20 % margin), the output common mode is within 0.1 V of VOCM and each output lies between 0.6 V and
VDD - 0.5 V (doc/fc_ota.md). These
runs on commit c85417b cover it:

- tests/faults/folding_current.patch plants the 20 uA in every netlist. With it op, noise and ac print
  no figure at tt (tests/test_benches.py), and the signoff fault entry folding_current_noise finds no
  noise figure at any of the five corners (52 to 77 mV across the inputs).
- A current of 95 % of the DAC's full magnitude, from FOLDP into FOLDN, still gives every figure
  (the servo holds 12.5 mV at tt).
- On the op bench each bound is tried just inside and just past it: a differential output and a
  servo input of 0.98 and 1.02 times their bounds, a common-mode error 2 mV either side of it, and a swing range whose ends sit 1 mV
  inside or past the outputs. The two codes give unequal values, and the failing one is the first
  code in one case and the second in another (for the upper end of the swing range, the first only).
- The signoff run on the schematic gives the same figures at all five corners as before.

A start-up bench can't carry the ideal servo: with the servo of the op deck of commit bc11da4, a
10 us supply ramp at tt stopped at 5.9 us with "Timestep too small" in our run.

CI time
-------

Row 1 of the third review put CI near 60 minutes. ``make`` now builds only the 10 tables of the
specification's corners, and the tests run side by side on the cores (pytest-xdist), sharing that
build. Both runs of .ci/run below are on clean clones with an empty HOME under ``taskset -c 0,1``,
and .ci/run now prints the time at the end of each stage.

.. list-table::
   :header-rows: 1
   :widths: 30 25 25

   * - Stage
     - Before, commit 92e1ec4
     - After, commit cfcab30
   * - Environments
     - 46 s
     - 51 s
   * - ``make``: device tables
     - 396 s (30 tables and charts)
     - 134 s (10 tables)
   * - ``make``: sizing, netlists, layout, layout rule, size check
     - 46 s
     - 37 s
   * - ``make test``
     - 274 s (217 tests, one process)
     - 201 s (233 tests, two workers)
   * - signoff run
     - 43 s (faults 33 s)
     - 74 s (faults 61 s, one entry more)
   * - Total
     - 805 s (13 min 25 s)
     - 498 s (8 min 18 s)

The tables are now a quarter of the run and the tests two fifths. The three largest test setups
left are the sizing of the default target and the bench runs on its schematic in tests/test_sizer.py
(about 40 s together, kept in one worker), and the GBW hand check (20 s). An earlier
measurement of commit 92e1ec4 on another machine gave 27.5 minutes, about twice the time measured
here, so minutes from the two machines can't be compared directly.

With every cell laid out, signoff simulates the extracted netlist, where each unit device stands on
its own (611 transistors against about 84 devices with a multiplier in the schematic). In our first
signoff run with the layout given, swing took about 400 s and startup about 460 s a corner on one
core, most of a run of 86 CPU minutes. swing now finds the peak with 100 uV steps and runs its 2 uV
steps only around it, and startup takes steps of up to 100 ns in place of 20 ns (doc/fc_ota.md
gives the figures before and after). .ci/run on a clean clone of commit 59d7b54, with an empty HOME
under ``taskset -c 0,1`` and the machine's other work kept off those two cores, took:

.. list-table::
   :header-rows: 1
   :widths: 40 30

   * - Stage
     - Commit 59d7b54
   * - Environments
     - 114 s
   * - ``make`` (10 tables, sizing, netlists, layouts, layout rule, size check)
     - 423 s
   * - ``make test`` (597 tests, two workers)
     - 1155 s
   * - signoff run: DRC, extraction, LVS
     - 36 s, 48 s, 49 s
   * - signoff run: every row on the extracted netlists at five corners, 40 samples
     - 872 s
   * - signoff run: four fault entries, each remaking netlists and layouts
     - 682 s
   * - Total
     - 3247 s (54 min 7 s)

The tests are now the second largest stage. In our run of them on two workers (the tree of commit
7699da0, pytest --durations) the largest single items were the 40-sample trim study in
tests/test_trim.py (133 s), which repeats what signoff's trimmed_offset row runs, and the sizing of
the default target inside tests/test_sizer.py (119 s).

Offset sigma
------------

The sizer's offset sigma counts every matched group whose mismatch reaches the differential input:
the pair, both sinks, the sources, the DAC's unit halves (63 on each side at code zero) and the
cascodes, whose own error is divided by the gain of their local feedback. The tail, the bias branches
and the error amplifier are shared by both sides and move only the common mode. The kit's g5v0d10v5
models draw mismatch on the threshold alone (delvto, sw_mm_vth0 over the square root of l w mult, with
8.2 mV um for nfet_g5v0d10v5 and 12 mV um for pfet_g5v0d10v5). Their oxide and mobility terms are
commented out, so the current-factor term is zero. tests/test_offset.py holds both terms against 200
samples of a single device of each type.

``albsizer offset-check`` runs the op bench's mismatch samples at tt under signoff and fails when the
simulated sigma of vos_mv lies outside 1 +/- 0.2 times the prediction, because 100 samples know a
standard deviation to about 7 %. On the schematic of commit 2323832 with 100 samples it gave:

.. list-table::
   :header-rows: 1
   :widths: 40 20

   * - Group
     - Sigma (mV)
   * - pair
     - 2.554
   * - sinks
     - 0.369
   * - controlled sinks
     - 0.139
   * - sources
     - 0.501
   * - DAC unit halves
     - 0.063
   * - NMOS cascodes
     - 0.026
   * - PMOS cascodes
     - 0.006
   * - all
     - 2.633
   * - simulated, 100 samples (mean -0.227 mV)
     - 3.067

The ratio is 1.165, inside the tolerance. The same 100 samples ran on the earlier sizing of commit
6ef45d9 (with the changes of 67275cb in the working tree, cascodes at gm/ID 12 and 10) and gave
3.120 mV against 2.683 mV predicted (2.681 mV from the threshold of the pair, sinks and sources
alone). In our own run of those sample decks, with the delvto of every device printed, a
least-squares fit of vos_mv to each group's threshold difference leaves 0.004 mV unexplained. Its
coefficients agree with the predicted gm ratios within 5 % for the pair, the sinks, the sources and
the DAC (pair 1.02, sinks 0.65, sources 0.40), and those of the cascodes are 0.027 and 0.006 against
0.030 and 0.008 predicted. The excess therefore lies in the draws themselves. The pair's threshold
difference has a sigma of 2.85 mV in these samples against 2.60 mV from the kit. A further 400
samples of that sizing (``signoff sim signoff/fc_ota.toml op --schematic --corner tt --samples 400
--seed 1``) gave 2.651 mV on 399 of them, a ratio of 0.988. The DAC full scale therefore stays at
five predicted sigmas.

Three samples first settled at a spurious operating point and printed no vos_mv: the sample with
seed 10007 of the 400 above (both outputs at -0.76 V), sample 15 of a run on an intermediate sizing
before commit 67275cb (output common mode 2.70 V from VOCM), and sample 26 of the first run on
commit e53c0e8 (servo input 22.7 mV). signoff's summary printed "vos_mv=none" and exited 0, and
offset-check failed on each, as it must. We reran sample 26's deck with ngspice alone. In its default
mode it gave vos_mv = 5.10 mV. With ``set ngbehavior=hsa``, the compatibility mode that signoff's
runs report, gmin stepping ended at both outputs near -0.68 V and VCMS at 1.0e15 V. At such a voltage
the sense lines' voltage coefficient (vc1 of -1e-3 per volt in the kit's res_xhigh_po) makes their
resistance negative, so the point solves the equations without being a state of the circuit. op, ac
and noise now start the outputs at VOCM with a ``.nodeset``, and sample 26 then gives 5.10 mV under
either mode. The bench's linear-operating-point check stays as it was and would still refuse such
a point.

Sense-line sidewall capacitance
-------------------------------

signoff simulates the kit's combined models, whose res_xhigh_po gives each line only its area
capacitance, half at each end. The kit's reference model of the same device (res_xhigh_po__base in
libs.ref, with the r+c corner files of libs.tech/ngspice) adds a sidewall term, about three times
the area term for a 0.35 um line: 179.6 fF against 40.5 fF at each end of a 2600 um line at tt.
Magic extracts no parasitics of resistor layers, so no signoff step sees the difference. The sizer
counts the larger figure in gbw, both loops and the size of the MIM bridge, and
``albsizer review --sidewall`` runs the ac bench through signoff with the difference added at both
ends of both lines (one share at each output, two at VCMS). On the schematic of commit 2323832 at
ss_hot (1000 um lines of 38.6 fF in the combined models and 161.2 fF with the sidewall term, half
of it at each end):

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 25

   * - Lines
     - gbw simulated (MHz)
     - gbw predicted (MHz)
     - pm_common_mode predicted (deg)
   * - combined models
     - 14.737
     - 14.602
     - 69.70
   * - with the sidewall term
     - 14.450
     - 14.326
     - 71.32

The pm_common_mode column is the sizer's prediction. More load at the outputs lowers the
common-mode crossover, which is why its margin grows with the sidewall term. The loop_cm probe of
commit a76d5b7 reads 74.47 deg at ss_hot with the combined models. tests/test_sizer.py holds the simulated change of gbw against the
predicted one within 2 %.

Loop probes
-----------

Row 4 of the second review is covered by loop_cm, Tian's probe between CMFB_OUT and CMFB_IN, at
all five corners and with a second copy of the bench whose outputs are held apart until the lower one
is 50 mV above 0.6 V. The signoff run on the schematic of commit a76d5b7 gave:

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - sf_hot
     - fs_cold
   * - pm_common_mode (deg)
     - 73.33
     - 74.47
     - 73.09
     - 75.12
     - 72.71
   * - crossover (MHz)
     - 3.22
     - 2.57
     - 3.84
     - 2.58
     - 3.75
   * - loop gain at 10 Hz (dB)
     - 42.28
     - 37.58
     - 44.62
     - 36.82
     - 44.58
   * - pm_common_mode_swing (deg)
     - 73.64
     - 77.04
     - 73.16
     - 78.24
     - 72.80
   * - loop gain at swing, 10 Hz (dB)
     - 40.60
     - 29.58
     - 43.49
     - 28.04
     - 43.35

The loop has a single dominant pole at the outputs, as the fix intended, and the margin is 72.7 deg
at worst. With the outputs apart the loop gain falls by up to 9 dB at the 3.0 V corners and the
margin grows, because the crossover falls with it. The loop gain at 10 Hz agrees with a hand
calculation from the operating point within 3 % at tt (doc/fc_ota.md, "Loop probes"). That
calculation showed the loop benches' own share of it: their 1 GOhm resistors carry the output common
mode to the inputs, and the tail's gds turns that into a conductance at each output of a quarter of
its own. It sets the common-mode output resistance to 2.47 MOhm at tt.

Start-up
--------

The first review found the CMFB's start-up from either rail and the bias without a zero-current
state sound by reasoning. benches/startup.sp repeats the check by simulation. Four copies of the OTA
in one transient start with OUTP and OUTN each at 0 V or at VDD, with the supply on from t = 0 and
the bias network at 0 V. Each copy closes the differential loop with 1 pF and 2 MOhm from each
output to the opposite input and from each input to VCMI. A start has settled when the output common
mode is within 25 mV of VOCM and the differential output within 25 mV of zero to the end of the run
(80 us). The bench gives no figure when a start settles after 40 us, and our own row startup in
signoff/fc_ota.toml holds the same bound at every corner. The signoff run on the schematic of commit
a76d5b7 gave these settle times (us), with steps of at most 20 ns. The bench now takes steps of at
most 100 ns, which moved the settle times by at most 3 ns on the extracted netlist (doc/fc_ota.md):

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Start (OUTP, OUTN)
     - tt
     - ss_hot
     - ff_cold
     - sf_hot
     - fs_cold
   * - low, low
     - 1.11
     - 1.05
     - 1.14
     - 1.61
     - 1.14
   * - high, high
     - 13.22
     - 18.60
     - 10.07
     - 16.89
     - 11.58
   * - high, low and low, high
     - 8.39
     - 11.96
     - 6.57
     - 11.98
     - 6.71

Every start settles at every corner. The slowest start is both outputs high. After the loop has
pulled them down, VCMS lags the output common mode by about 0.17 V and recovers with one sense line
and one bridging capacitor, 7.34 MOhm and 0.815 pF, 6.0 us at tt. tests/test_startup.py holds the
settle time of that start against this time constant within 30 %. In a copy of the bench that also
printed VCMS, IBIAS and the supply current, run under signoff at all corners on the same schematic,
VCMS stayed between 0.36 V and 4.22 V, so the spurious point near
1e15 V that the op bench once found under the compatibility mode did not appear. IBIAS rose from
0.04 V to its final 1.17 V in about 0.5 us, and after 2 us the supply current stayed between 162 and
179 uA in every start, ringing about the same mean. At the step of the supply the outputs rise about 0.55 V above VDD for about 0.4 us, held
there by the junctions, before the loop takes them down.

Trim path
---------

The DAC's switches and the calibration search answer the first review's offset findings and rows 2
and 3 of the second review. These runs are on the schematic of commit 99d367f.

- Row 2, constant sum. The op bench's supply current is the same at codes 0000000, 0111111 and
  1111111 within 0.05 uA (tests/test_trim.py). ``albsizer review`` at tt reads an output common-mode
  error of 3.84 mV at code 0000000 and 3.44 mV at the full-scale codes, and 42.81 mV at code 0000000
  with the plan's unsplit 4 uA added into FOLDN.
- Row 3, noise at full magnitude. ``albsizer review`` at tt reads 16.94 nV/rtHz at zero magnitude and
  17.68 nV/rtHz at full magnitude, so the DAC and its bias line add 5.06 nV/rtHz. The sizer predicts
  18.05 nV/rtHz with them (``make size-check``).
- Redrawn mismatch. Under signoff, two more resets at the same code after the search give the same
  offset as the search's own run to 1e-6 mV (tests/test_trim.py, two samples). The trim deck sets
  no seed.
- Offset budget. Over signoff's first 40 samples at tt the untrimmed offset has a sigma of 3.349 mV
  against the sizer's 2.633 mV. Every sample trims to 0.228 mV or less, and in every sample the offset
  changes sign between the codes one LSB either side of the found one.
- Swapped weights. ``albsizer replay`` on those 40 offsets, with the LSB of 0.2152 mV that the codes
  either side give, ranks the swap of TRIM0 and TRIM3 (weights 1 and 8) first: it leaves 9 samples
  above 0.5 mV (5, 10, 19, 20, 21, 23, 31, 32 and 33). tests/faults/dac_swapped.patch plants it, and
  the fault run of signoff failed exactly those 9 samples, worst 1.675 mV at sample 31. In the 9 the
  simulated residual lies within 0.11 mV of the replay's.
- After extraction (CI run of commit 59d7b54) the mismatch of every unit is drawn on its own. The 40
  untrimmed offsets then have a sigma of 2.68 mV against the sizer's 2.63 mV, and every sample trims
  to 0.321 mV or less. The replay of the TRIM0/TRIM3 swap on them leaves samples 12, 20, 22, 26 and 28
  above 0.5 mV. The fault run, on the extraction of its own layout, failed those 5 with residuals
  within 0.06 mV of the replay's magnitudes, and sample 35 as well (1.746 mV). Its DAC units sit in
  other places, so its untrimmed offsets differ from the clean run's by up to 0.043 mV, and sample 35
  (3.30 mV) lies near a code where the swapped DAC is not monotonic.
- Held code. Every bench finds the code where it reads the offset, so none held one across
  conditions. Held from 27 C and 3.3 V, a code fails 0.5 mV at 125 C and -40 C (reported, not run here).

The plan says that a swap of two low bits can never exceed 0.5 mV. The bound of 2^k - 2^j + 1 LSB
holds, but at an LSB of 0.215 mV only the swap of weights 1 and 2 stays under 0.5 mV (2 LSB). A swap
of weights 2 and 4 can leave 3 LSB, 0.65 mV. tests/test_replay.py keeps that case as a listed miss.

