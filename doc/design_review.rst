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
them sound. The start-up bench of the loop and swing issue repeats the start-up check by simulation.

What this project has run so far
--------------------------------

Only the input pair cell fc_ota_pair exists. Its netlist is cross-checked between Hdl21 and Jinja2
(``make netlist``), and its layout is judged by signoff (drc, lvs, pex) and by our layout rule
(``make rules``). None of the rows above has been run on the OTA yet.
