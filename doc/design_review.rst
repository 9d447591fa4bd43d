Design review findings
======================

This table follows the findings of the plan's design review, the second
review's cases, the review of the budget change, and the faults found in the
OTA's benches, in the budget and in the documents, in the project's words.
Each row gives the case that fails, its severity, the fix, and the test or
run that covers it. Where that test or run is not built yet, the row says
so, and the same item stands in ``signoff/pending`` under the key in the last
column.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 22 10

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Pending key
   * - R1
     - Both plates of Cs2 end phase 1 on charge-conserving nodes, so the
       charge that its input switch leaves at PHI1D is integrated. A
       transmission gate there makes the gain signal-dependent (0.4 % to
       1.2 %) and raises HD3 to between -80 dB and -69 dB at 0 dBFS.
     - blocker
     - A constant-Vgs (bootstrapped) NMOS drives the Cs2 input. The Cs1 input
       stays a transmission gate, since the DAC level flushes its charge.
     - Linearity bench (gain_error_pct, hd3_db at each corner) on the
       cp_integrator schematic. HD3 at 0 dBFS is -86.3 dB at ss_hot and
       -100.6 dB to -109.0 dB at the other corners, and the input gain lies
       0.037 % from the purely capacitive hand value at tt (Benches, section
       Linearity bench). The layout is not built yet.
     - review:R1
   * - R2
     - The ratio row named the realised gain, while its bench measured the
       capacitors with every switch open, so middle-node junctions of 14 fF
       to 84 fF went unseen.
     - blocker
     - The ratio row is the capacitor ratio (Cs1 + Cs2)/(2 Ci2), measured by
       .ac between the labelled plate nets. The realised input and DAC gains
       belong to the linearity bench and feed the behavioural loop.
     - Ratio bench (benches/ratio.sp) on the extracted array, compared with
       the sum of its extracted MIM and wiring capacitance by
       scripts/second_integrator.py. ``scripts/second_integrator.py --check
       linearity`` sets the linearity bench's input and DAC gains at tt
       against the charge pump worked by hand with the middle node's
       capacitance, and both agree within 0.04 % (Second simulations, section
       Realised gain of the integrator).
     - review:R2
   * - R3
     - A CMFB control node pinned to a value read from a transient leaves the
       CM loop open at DC. A 160 uV read-back error moves the output common
       mode by 0.5 V, so gain and noise would come from a stage in triode.
     - blocker
     - Bench-only DC servos close the CM loop (1 GH inductor into the control
       node) and the DM loop (1 TOhm feedback). Each deck prints its CM and DM
       errors and is void above 10 mV.
     - Operating-point lines (cm_error_mv, dm_error_mv) of the ac, noise and
       offset benches, held to 10 mV by the project's own rows, and
       tests/test_ngspice.py, where a run at 10.5 mV is void and one at 9.5 mV
       is kept. The DM loop is not closed by 1 TOhm, since ngspice's Newton
       solve failed at the cold corners in that form. The ac and noise decks
       feed a low-passed DM servo current into the first-stage outputs, and
       the offset deck closes unity gain in ten dc steps. The CM servo takes
       the SC CMFB's own relation, gain 1 (OTA ota_fd, section DC servos).
     - none
   * - R4
     - Clocked transients for every mismatch sample would need about 200 CPU
       minutes for offset and ratio alone, beyond a 60-minute CI on two cores.
     - blocker
     - Mismatch samples are .op or .ac runs, transients start from the
       servo-settled state and run once a corner, and each bench has a run
       budget.
     - Offset samples are .op runs (a ten-step dc sweep), ratio samples are
       six .ac points, and ac and noise run once a corner. ``make signoff``
       prints each bench's runs, run seconds and wall time against its budget
       (scripts/bench_times.py), and CI's log holds it. The budgets are 2
       minutes each for ac, noise and ratio, 6 for offset, 4 each for settle
       and startup, and 5 for linearity, 25 minutes in all. In the signoff
       run of this release the settle, startup and linearity runs took about
       22 s, 73 s and 65 s a corner on one thread each.
     - review:R4
   * - R5
     - An NMOS virtual-ground switch turns off when the DAC edge kicks its
       node by about 1 V at ss, 3.0 V (41 kOhm at 125 C, 1 MOhm at -40 C).
     - blocker
     - Transmission gates on the virtual-ground side, sized at ss, 3.0 V, at
       both 125 C and -40 C. ss_cold is a CI corner, and no node may leave
       -0.3 V to VDD + 0.3 V.
     - The settle bench (benches/settle.sp) at all four corners, ss_cold
       and ss_hot among them: error_pct, vg_peak_v, and the project's own
       node-range rows node_high, node_low, boost_high and boost_low, which
       scan every node of cp_integrator through the run.
       ``scripts/switch_resistance.py`` prints each switch's largest
       on-resistance over its node range at tt, ss_hot and ss_cold
       (doc/cp_integrator.rst). The rows are met on the cp_integrator
       schematic. The layout and its extraction are not built yet.
     - review:R5
   * - R6
     - With the output unheld at the DAC edge, each side travels about
       1.33 V and must move about 7 pC. Class-A outputs then need about
       0.35 mA a side, which breaks the current row.
     - major
     - The budget computes kick, wrong-way jump, slew distance and tau at
       ss_hot and ss_cold with cap wcs. The optimiser's current bound is the
       1.0 mA row, and a class-AB output is offered.
     - ``trowelsize budget`` computes these at ss_hot with cap wcs
       (doc/budget.rst), and tests/test_budget.py and
       tests/test_budget_design.py check them against hand calculations.
       The budget gives class A 1.046 mA and class AB 0.496 mA, so it
       chooses class AB. ota_fd is built with both stages, and the design
       point signs off class AB. The settle bench measures the current and
       the slewing of the largest packet on the cp_integrator schematic
       (idd_ma, slew_ns), and scripts/second_integrator.py compares idd_ma
       at tt with the sum of ota_fd's bias currents and the settling time
       with a single-pole estimate. The layout and its extraction are not
       built yet.
     - review:R6
   * - R7
     - Sampling folds the OTA's white noise into the band (about 2.5 uVrms to
       6 uVrms at the input). A loop fed from .noise over 20 kHz alone would
       report about 100.3 dB where the design gives about 99 dB.
     - major (stretch row)
     - The budget and the behavioural loop carry the sampled white term and
       kT/C at 125 C, and Cs and the OTA noise target come from the full sum.
     - The budget and the behavioural loop carry both terms at 125 C, and
       Cs (10 pF a side) and the OTA targets come from the full sum
       (doc/budget.rst). tests/test_sampled_noise.py checks the sampled
       formula against an ngspice transient of a switched RC, driven by
       trrandom since trnoise does not repeat for a seed in ngspice-45. The
       modulator bench is not built yet.
     - review:R7
   * - R8
     - The area quoted was a lower bound. The cmim PCell draws Metal5 0.6 um
       beyond the MIM and TopMetal1 needs 1.64 um width and space, so units
       sit at a wider pitch than their size.
     - minor (stretch row)
     - The array floor plan is drawn from the kit rules before any area is
       quoted, and the area row is listed as unmet once it does not close.
     - The cap_array generator's floor-plan report (``make layout``),
       tests/test_floorplan.py against a hand calculation, and signoff's
       cap_array.area_um2. The budget builds the chosen array and quotes its
       area from that floor plan. The array alone is 107,324 um2 in the
       signoff run of this release, so the 60,000 um2 row will not close for
       the whole integrator and stands as unmet. The integrator's own area
       comes with its layout, which is not built yet.
     - review:R8
   * - R9
     - Under a layout fault signoff reaches only nets labelled in the top
       cell, and most plate nets were inner nets, so the ratio run would be
       void rather than fail.
     - blocker
     - Every net that a bench touches is labelled in the top cell, and a test
       checks that the extracted netlist keeps those names.
     - tests/test_extract_labels.py on cap_array, and the missing_cf_unit
       fault entries with fails = "lvs:cap_array" and fails = "spec:ratio"
       (missing_cf_unit_ratio), both caught by ``signoff run``.
     - none

Second review
-------------

Case 5.1 concerns a part that is not built yet, and case 5.2 is half built.
Their rules are written into the bench descriptions in :doc:`benches`, and
each stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 20 10

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Pending key
   * - 5.1
     - The modulator bench sized its noise from .noise plus the sampled OTA
       white term only, so kT/C of the sampling network was left out. With
       the plan's figures at 125 C (kT/C 4.6 uVrms, OTA in band 4.0, sampled
       OTA 2.5, quantization 4.0) the sum is 7.7 uVrms with kT/C and
       6.2 uVrms without, and the bench would report about 1.9 dB too much.
     - major (stretch row)
     - The modulator bench adds 4kT/(Cs OSR) from the extracted Cs at each
       corner's temperature, and its total noise is compared with the
       budget's full sum.
     - Modulator bench against the budget sum. Not built yet.
     - case:5.1
   * - 5.2
     - The DC servos force the output common mode to VCM, so a CMFB that
       settles at the wrong level passes the ac, noise and offset benches.
       Settle and linearity start from the servo's state, and the startup
       figures had no limit, so a block that settles off VCM or never starts
       would pass.
     - major
     - The startup bench runs with no servo and gets the project's own rows
       on settled_us and vcm_error_mv at every corner. Settle and linearity
       start from the common-mode state that the block's own CMFB reaches.
     - The startup bench and its rows startup_settled (at most 5 us) and
       startup_vcm_error (within 25 mV) at every corner, met on the
       cp_integrator schematic in the signoff run of this release. The settle
       and linearity decks give the CMFB node the SC CMFB's own relation
       (gain 1) for the operating point and let go of it at the first time
       step. The settle bench's measured integration then starts 0.9 mV to
       2.6 mV from the common mode that the startup run reaches at the same
       point of the period (settle.start_cm_mv against
       startup.phase1_cm_mv, doc/cp_integrator.rst).
     - case:5.2

Review of the budget change
---------------------------

Rows R10 to R12 and R14 concern the budget and row R13 the OTA's benches.
Every budget figure below comes from ``trowelsize budget --check`` of this
release, and every bench figure from the signoff run of this release.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 22 10

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Pending key
   * - R10
     - A loop in which the first state is a1 times the running sum of the
       input less the DAC level was said to peak at 1.15 to 1.30 units, so
       that a1 could be about 1.3.
     - answered, no change
     - None. The CRFB loop's signal transfer has a group delay of four to six
       samples, which the running sum holds as well as the shaped error.
     - The budget's excursion search, in which the first state peaks at 5.8 to
       6.75 times a1 times the reference over 16 tones, four levels and four
       noise draws (1.16 V to 1.35 V differential at a1 = 1/5).
     - none
   * - R11
     - The swing limit ignored the wrong-way jump at the DAC edge. At Ci2 of
       17 pF the largest reversing packet from a state of 1.0 V a side would
       drive VOUTN to about 3.48 V at VDD = 3.0 V.
     - major
     - The budget bounds a1 so that the first state less its wrong-way jump,
       sample by sample, stays inside the OTA's range at ss and 3.0 V at both
       temperatures (1.774 V differential at ss_hot). The jump is 3.8 times the
       settled step at cap wcs. The search runs 16 tones, four levels at and
       below the stable limit and four noise draws, and takes the worst
       sample. a1 = 1/4 gives 1.848 V and a1 = 1/5 gives 1.474 V, so a1 is 1/5
       and Ci2 is 25 pF a side. The sum of the greatest state and the largest
       jump, 3.17 V, is met by no a1, since the model's largest jump alone is
       1.82 V differential. No sample of the loop holds both, so the budget
       bounds the sample-wise sum and prints the other for the record.
     - The settle_limit bench starts with Ci2 charged to the state's peak of
       1.35 V and takes the largest reversing packet. Its node rows are met on
       the schematic. Its settling row is unmet at ss_hot (0.0808 %), since
       the OTA is too slow there (row R12). tests/test_budget_swing.py checks
       the excursion of a one-sample loop by hand and the choice of a1 just
       past the range.
     - cp_integrator:spec:limit_settling/schematic
   * - R12
     - A smaller Ci2 lowers the phase-2 feedback factor, so the OTA must reach
       a higher gain bandwidth than the budget's 0.9 gave.
     - major
     - The budget takes beta from the design point's own virtual-ground
       capacitance, 0.443 pF a side at ss_hot (the OTA's input and the
       virtual-ground switch, measured by two routes in
       results/virtual_ground.toml), which gives 0.896 at Ci2 of 25 pF. It
       prints a loop crossing of 18.2 MHz, an OTA gain bandwidth of 20.3 MHz
       (1.47 times the measured OTA's), a second pole of 31.4 MHz for 60 deg
       and a supply current of 0.628 mA. The current fits the 1.0 mA row, so
       no larger Ci2 is taken.
     - tests/test_budget_swing.py checks the settling need against a hand
       calculation and just past the current row. The OTA as built does not
       reach that gain bandwidth, and the settling row is unmet at ss_hot on
       the schematic (0.0731 %). The optimiser resizes ota_fd.
     - cp_integrator:spec:settling/schematic
   * - R13
     - A DM servo that senses the OTA's outputs reads into the gain when its
       loop gain is not small where the deck reads. A servo of DC gain 1 with
       a 10 mHz corner has a loop gain of about 1,000 at 10 Hz, so dc_gain_db
       would read 60 dB instead of 116 dB.
     - major
     - Every DM servo prints its own loop gain as dm_servo_gain, measured at
       the lowest frequency its deck reads: 10 Hz for ac, 20 Hz for noise,
       and DC at the offset deck's last sweep point, where the servo should be
       gone. A run where it exceeds 0.01 is void.
     - The project's own rows ac_dm_servo_gain, noise_dm_servo_gain and
       offset_dm_servo_gain (at most 0.01, the last on 20 samples at four
       corners) and the runner's operating-point rule. In the signoff run of
       this release they read at most 5.4e-13, 2.5e-13 and 3.1e-6 on the
       schematic (OTA ota_fd, section Operating points).
       tests/test_ngspice.py voids a run at 0.0105, keeps one at 0.0095, and
       fails a run whose figure is missing or garbled.
       tests/test_noise_asymmetry.py runs the asymmetry cases.
     - none
   * - R14
     - The area row holds 15 to 16.6 pF a side, not 20 pF, once the OTA,
       switches and clocks are counted.
     - minor (stretch row)
     - The budget estimates the OTA and switch area from the gate and plate
       areas in their netlists (25,186 um2, three times the gate area and 1.2
       times the plate area), takes 767 um2 per active unit from the array's
       floor plan, and prints what is left: 11.4 pF a side, a Cs of 3.24 pF at
       a1 = 1/5. At that Cs the loop reaches 100 dB with no OTA noise level
       run down to 2.0 uVrms in band.
     - ``trowelsize budget --check`` prints the allowance, and
       tests/test_budget_swing.py checks it and the area estimate against hand
       calculations. The area row stays unmet.
     - row:cp_integrator:area

Faults in the OTA's benches
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 22 10

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Pending key
   * - Noise DM loop
     - The noise deck had no DM loop at DC and held its DM operating point by
       the schematic's symmetry. With 10 uV in series with INP, dm_error_mv
       read -3,093 mV at tt with both outputs at a rail, and each of five
       mismatch samples read about +-3,300 mV. The deck could not run with
       mismatch samples or on an extracted ota_fd.
     - major
     - A DM servo of 10 mS, low-passed at 1.6e-13 Hz, feeds the first-stage
       outputs as in the ac deck. It is built from linear E and G elements,
       and a ``.nodeset`` lets the sparse solver that .noise needs reach the
       operating point.
     - tests/test_noise_asymmetry.py runs 10 uV and 100 uV in series with INP
       at tt and holds dm_error_mv to 10 mV and vn_uvrms to 2 % of the
       symmetric run. ``trowelsize bench ota_fd noise --corner tt --samples 5
       -j 2`` voids no sample. The row noise_dm_servo_gain holds the servo
       away from the band (OTA ota_fd, section Asymmetry and mismatch in the
       noise bench).
     - none
   * - CM servo gain
     - The CM servo of the ac, noise and offset decks drove CMFB with VCMREF +
       10 (output common mode - VCM). It pulled the output common mode to a
       tenth of the error the SC CMFB leaves, -0.59 mV against -5.86 mV at
       ff_cold, so the CMFB's static error went unseen. At gain 1 the offset
       samples then spread with a sigma of about 4 mV, and four of 80 lay
       beyond 10 mV, at worst -13.6 mV at ff_cold.
     - major
     - The servo takes the SC CMFB's own steady-state relation, gain 1, as the
       settle and linearity decks do, clamped at 0.3 V so that Newton's trial
       steps stay within the rails. The CMFB's control device MC and its
       reference MBR are four and eight times larger and run at a gm/Id near
       5, and the control path runs at 60 uA (OTA ota_fd, section The
       circuit).
     - The rows ac_cm_error, noise_cm_error, settle_cm_error and
       offset_cm_error, the last on 20 samples at four corners, met in the
       signoff run of this release at -8.01 mV to +7.47 mV (OTA ota_fd,
       section Operating points). scripts/servo_corners.py runs the offset
       samples at the five crossings as well, and tests/test_benches.py checks
       each deck's servo relation.
     - none
   * - PMOS cascode at ff, 125 C
     - At ff, 125 C and 3.0 V, a crossing outside the locked corners, the
       cascode MP2 kept 1 mV of saturation margin, its gm/gds fell to 11 and
       the DC gain to 106.8 dB. MP1's drain-source voltage does not follow
       the process, so the whole process shift of the output gate landed on
       MP2, and the operating-point report read only the locked corners.
     - major
     - MBP2 is 4.6 / 4 um instead of 3.6 / 4 um, which raises the fold, so MP1
       and MP2 share the headroom. Every device keeps at least 88 mV at the
       locked corners and at five crossings. scripts/op_report.py takes
       crossings and fails below 50 mV.
     - tests/test_op_report.py runs ``scripts/op_report.py --crossings`` on
       the schematic. The project's own rows ota_gain_ff_hot,
       dm_phase_margin_ff_hot and unity_phase_margin_ff_hot hold the gain and
       both DM phase margins at ff, 125 C and 3.0 V in ``signoff run`` (113.1
       dB, 59.7 and 57.3 degrees in the signoff run of this release). The
       crossings table of OTA ota_fd, section Crossings, names the runs.
     - cp_integrator:spec:ota_gain_ff_hot
   * - Phase unwrap
     - The ac deck took each phase margin as 180 deg plus the phase that cph
       unwraps from 1 Hz. With Ci2 of 25 pF the CM return ratio's phase at
       ff_cold unwrapped onto another branch and read +234 deg at the
       crossing, a margin of 414 deg that passed the 45 deg row.
     - major
     - The deck folds each crossing's phase into -360 to 0 deg before the
       margin is taken, for the DM, unity-gain and CM loops alike.
     - tests/test_benches.py checks the three lines of the deck and the fold
       by hand at -121.8, +234.1, -360 and -361 deg. The CM margin at ff_cold
       reads 54.1 deg in the signoff run of this release.
     - none

Faults in the budget
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 22 10

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Pending key
   * - Assumed OTA noise
     - The budget's OTA target is 4.43 uVrms in band, with an assumed flicker
       corner of 10 kHz. The noise bench measures 9.66 uVrms at tt and
       11.97 uVrms at ss_hot, most of it flicker noise of the input pair, so
       the budget's 101.4 dB peak SNDR rests on an OTA that was not built.
     - major
     - The budget reads the measured OTA's white density, flicker fit, loop
       crossing, phase margin and currents from a results file that names its
       run. The OTA's targets take the measured white density, so the cut
       falls on the flicker noise. The loop runs every candidate Cs with the
       measured OTA, says plainly that none reaches the goal, names the rule
       that chose Cs, and prints the in-band OTA noise the goal needs there.
     - ``trowelsize budget --check`` in CI prints 99.35 dB with the measured
       OTA at Cs 10 pF, 99.58 dB at best (14 pF), and a need of 7.40 uVrms
       (Budget, section The loop with the measured OTA).
       tests/test_budget_measured.py and test_budget_design.py cover the
       reader, the split of the target and the needed noise.
     - row:cp_integrator:sndr
   * - Swing unmeasured
     - The budget scales the first state to the +-1.2 V reference, while the
       OTA keeps its gain further out. No bench measured the OTA's range.
     - major
     - The swing bench (benches/swing.sp) measures the DC gain at held
       differential outputs and prints where it has fallen by 6 dB.
       ``scripts/swing_results.py`` writes results/ota_fd_swing.toml, and the
       budget bounds a1 by the least range of ss_hot and ss_cold (row R11).
     - The project's row swing_cm_error, tests/test_swing.py, which also sets
       the swing deck's gain against the ac bench at tt (OTA ota_fd, section
       Output swing), and tests/test_budget_swing.py.
     - row:cp_integrator:area
   * - SNDR against SNR
     - The trend study set the loop's SNDR, floored by its third harmonic at
       104.3 dB, against the report's SNR, ran the report's sections with
       scaled states, and fitted the dynamic range above the loop's stable
       limit.
     - minor
     - The study compares the loop's SNR without harmonics with the report's
       SNR and keeps SNDR apart, runs both sections unscaled, fits the jitter
       tone to table 13, and ends every dynamic range at the stable limit, the
       budget's as well.
     - tests/test_spectrum.py and tests/test_trend.py (Noise budget trend,
       which names whose each remaining miss is).
     - none
   * - Untested measurement code
     - A mutation score found behaviours of the runner, the Pelgrom reader,
       the second simulations, the budget and the centroid check that no test
       reached. The centroid check took its centre from the dummies as well,
       so a dummy moved within the allowance failed every group.
     - minor
     - A short test for each behaviour. The centroid takes its centre from the
       active units alone, a figure exactly at a comparison's tolerance
       passes, and unit counts in the design point are compared exactly.
     - tests/test_ngspice.py, test_pelgrom.py, test_second_simulations.py,
       test_budget_table.py and test_layoutcheck.py.
     - none

Faults in the documents
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 22 10

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Pending key
   * - Schematic array
     - Settling passes at tt and the integrator's gains came from the
       schematic cap_array, without the drawn array's wiring capacitance.
     - major
     - The documents say so and name the extracted array's misses.
     - cp_integrator's extraction, not built yet
     - cp_integrator:spec:settling/schematic
