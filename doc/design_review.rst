Design review
=============

1 Findings
----------

The plan of the converter was reviewed before design work by reading and by
hand calculation, with a short script of the plan's numbers for findings 1, 2
and 4. The table below lists each finding with its failing case, its
severity, the fix taken into the design, and the test or run that covers it.
A finding whose test does not exist yet names the row of ``signoff/pending``
that stands for it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The model took node capacitance from the netlist, which holds no MOS
       gate or junction capacitance. 35 fF missing on X moves the code at
       +0.85 FS by 26 LSB.
     - serious
     - The model measures the total capacitance of X and Y in a transistor
       run of sar_core at its corner.
     - Bench ``model`` measures C_X and C_Y at codes 0 and 127 and C_B in
       its own transistor run of sar_core at every corner, with the charges
       taken from the netlist's couplings (doc/notes.rst), and
       ``adc.model_error_lsb`` compares the model with the transistors at
       tt_1v80_27 (row ``model_agreement``).
   * - 2
     - The plain mean of the two trim searches leaves about Vos^2/32 LSB,
       0.36 LSB at 3.5 LSB of offset.
     - serious
     - Harmonic mean of the two search results, with the bridge sized for
       D = 0 near code 50.
     - ``make test-rtl`` (bench/tb_sar_ctrl.sv) checks the arithmetic on
       unequal pairs in both orders and on clipped searches, and the
       residue of a behavioural bridge at offsets of -6 to +6 LSB. The
       controller takes the midpoints t1 + 1/2 and t2 + 1/2 (doc/notes.rst).
       Bench ``model`` prints t1, t2, t and the residue of the forced
       offsets of plus and minus 4 sigma at every corner, and bench
       ``logic`` checks the mean in every calibration of its 30 cases.
   * - 3
     - An offset sigma of 2.5 mV needs 60 fF of comparator input, and at
       3 sigma a search ran to code 127 with no flag.
     - serious
     - Offset budget 3.5 mV at 40 fF, trim LSB of 6.5 fF, ``cal_clip``.
     - ``cin_ff`` of bench ``comparator``; the clipped-search cases of
       ``make test-rtl`` and of bench ``logic`` (both searches clipped at
       plus and minus 100 mV, each search clipped alone); the 20-sample
       offset run of bench ``comparator_offset`` and of bench ``model``,
       and the model's calibration at plus and minus 4 sigma.
   * - 4
     - Inner codes with c mod 64 of 28 or 36 barely move under a bridge
       error, so a broken calibration passes both inner-code rows.
     - serious
     - Outer inputs at c mod 64 = 32, inner inputs near 60 and 4, placed from
       the full scale measured at the corner.
     - Bench ``adc`` (codes 96, 252, 388, 636, 772, 928) and the known-answer
       test of meas/endpoint.tcl with a 5 % lower-weight error. With the
       trim held at code 20 (``make tb-trim``) the inner codes moved by
       3.71 LSB on the schematic (doc/notes.rst). The planted faults of the
       specification act on the comparator, the sampling switch, the
       layout and the logic; none acts on the calibration.
   * - 5
     - One trim step is below the comparator noise, so single comparisons
       scatter the trim by about 1.2 codes.
     - moderate
     - Five comparisons a trial, by majority.
     - rtl/sar_ctrl.sv and ``make test-rtl``; bench ``model`` calibrates
       with noise in each of its 20 draws at every corner and prints each
       draw's residue, and bench ``logic`` runs eight noise-on seeds whose
       votes split.
   * - 6
     - With no Vref source resistance set, the MSB step dips Vref and above
       about 3 kohm the settling budget fails.
     - moderate
     - Bench sources fixed (Vref and Vcm 1 kohm with 4 pF inside, inputs
       1 kohm).
     - Bench ``settling`` at ss_1v62_125 in both senses with ``vref_dip_mv``,
       and the 2 kohm run recorded in doc/notes.rst. Bench ``adc`` holds an
       input near -0.5 FS (code 252).
   * - 7
     - Binary trim bits drawn as single plates step by 2 to 4 codes at the
       63 to 64 transition.
     - moderate
     - Trim bits built from equal unit cells with switch slices in
       proportion.
     - xschem/sar_trim.tcl builds each bit of equal cells. Bench ``trim``
       (schematic) swept D over codes 40 to 72: the largest step was
       0.14 LSB and 63 to 64 stepped by 0.12 LSB at tt_1v80_27 and
       ff_1v98_125. Bench ``trim`` now prints ``step_deviation`` (row
       ``trim_step_uniform``) and runs on the extracted sar_trim in the
       sign-off run.
   * - 8
     - The model took comparator offset from nominal devices, so offset
       never acted on the calibration.
     - moderate
     - Each model draw takes an offset from the sigma of a mismatch run.
     - Bench ``model`` prints the offset of each draw and the worst
       residue.
   * - 9
     - Full scale is about plus and minus 1.09 V, not 1.08 V, and a fixed
       input lands elsewhere at another corner.
     - minor
     - Full scale measured at each corner, inputs placed from it.
     - Bench ``adc`` prints ``fullscale_v`` and the outer codes at every
       corner.
   * - 10
     - Off trim free plates peak near 1.7 V, above a 1.62 V n-well, and the
       plan checked this at 1.98 V.
     - minor
     - The check runs at ff, 1.62 V and 125 C.
     - Bench ``trim`` at ff, 1.62 V, 125 C, outside CI (schematic): the
       first cut's off free plates peaked at 1.789 V, 169 mV over vdd.
       With the vcm ties (finding 14) they stay at or below 1.101 V there
       (bench ``trim``, row ``trim_free_high``).
   * - 11
     - The Vref current was booked at 2 uA for 1 pC a conversion, which is
       0.5 uA.
     - minor
     - Text corrected, budget kept at 2 uA.
     - Bench ``adc`` prints ``vref_ua`` beside ``vdd_ua`` and ``vcm_ua``.
   * - 12
     - The whole transistor run may sit near the 15-minute cap.
     - note
     - One corner timed first and recorded.
     - Bench ``adc`` prints ``cpu_s``; the datasheet records it for each
       corner.

2 Second review
---------------

A second reading of the plan and the specification raised the case below.
It was checked with the shortest transistor run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - No
     - Failing case
     - Severity
     - Outcome
     - Test or run
   * - A
     - The model's SNDR has no source for the sampling switch. A bootstrap
       that is weak at ss_1v62_m40 (20 kohm for pins above 0.9 V) would lag
       a -1 dBFS, 240 kHz input by up to 7 mV on the high pin, about
       1.3 LSB rms of distortion, while the model still reports 59 dB.
     - serious
     - The switch is not weak there. At a 1.1 V pin it measured 407 ohm at
       ss_1v62_m40, 377 ohm at tt_1v80_27, 615 ohm at ss_1v62_125 and
       382 ohm at ff_1v98_125, and the differential sampling error left
       after a straight-line fit was 0.03 to 0.06 mV (under 0.03 LSB) on
       eight holds near the sine's peaks, where the fit's gain absorbs the
       odd-order error; over the whole input range it is larger. The
       model takes each pin's error against level and slope and the droop
       from its own run of the switch at the corner.
     - Bench ``sample`` (240.1 kHz at -1 dBFS, ``residual_diff_mv``,
       ``ron_ohm``, ``hold_droop_mv``) run by ``signoff sim`` at the four
       corners, schematic; bench ``model`` and its planted fault on the
       bootstrap (``sample_gate_at_vdd``, 35.3 dB at tt_1v80_27).

3 Review of the first cut and of the changed plan
-------------------------------------------------

The first cut was read at its landing from its netlists, its sign-off run
and the waveforms of one whole-converter run, and the changed plan (trim
free plates on vcm) by hand calculation. The table below keeps the
numbers of that review.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - No
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 13
     - Each evaluation kicked the top plates apart by up to 6.4 mV with a
       sign set by the capacitor state, and codes 96 and 928 read 97 and
       927 at tt_1v80_27.
     - serious
     - Slower comparator tail with a cancel MIM driven from it, and stiffer
       vref PMOS on bits 9 to 6 (doc/notes.rst).
     - Bench ``adc`` rows ``conversion_decisions`` (wrong_decisions) and
       ``comparator_kick`` (kick_mv, 1 mV) at every corner, and its printed
       codes. The crossing at ss, 1.98 V, -40 C reads 1.58 mV on the
       present array, with one wrong decision (pending row
       ``kick-crossing``). In the CI run of 739f158 no decision of the 120 at
       any corner went against its residue, with kicks of 0.21 to
       0.92 mV on the extracted core; the earlier run of 048b35a had six.
   * - 14
     - Off trim free plates drifted near vdd and drained bridge weight
       into vref.
     - serious
     - Every free plate tied to vcm by an NMOS slice while reset_lower is
       high or its bit is on.
     - Bench ``trim`` rows ``trim_drift_trial``, ``trim_drift_conversion``,
       ``trim_free_high`` and ``trim_free_low`` (the last pending, 0.035 V
       at trial code 1).
   * - 15
     - The reach fell short of 4 sigma of offset plus 1 LSB at code 127 at
       ff_1v98_125.
     - serious
     - One MIM array and one tie a trim bit, 1.83 um cell with larger low
       bits, zero at code 47.3 on the extracted core.
     - Bench ``trim`` rows ``trim_reach_low`` and ``trim_reach_high`` at
       every corner on the extracted core, and the crossing runs in
       doc/notes.rst. The step at the zero at ss stands on the pending list
       (``odisar:spec:trim_step_zero``).
   * - 16
     - X-to-Y coupling at the bridge and missing junctions can move a
       bridge sized from extracted C_Y by 0.5 to 1 LSB.
     - serious
     - X and Y kept apart at the bridge by vss walls and dummies; the
       bridge (4.92 um) is sized from D measured by bench trim on the
       extracted core.
     - Extraction in doc/notes.rst (2.48 fF a side, 2.36 fF of it the
       bridge's own fringe); bench ``trim`` runs on the extracted core in
       the sign-off run.
   * - 17
     - A circuit fault on node capacitance or offset moves no gating figure
       of the model.
     - moderate
     - The model's fault acts on the sampling switch.
     - Planted fault ``sample_gate_at_vdd`` (the bootstrap capacitor's
       bottom plate on ground, so the gate sits near vdd) fails row
       ``sndr`` through bench ``model``.
   * - 18
     - K of 184 leaves 0.07 to 0.10 LSB at 4 sigma with the first cut's
       capacitances.
     - minor
     - K = 173 from bench trim on the extracted core; tb_sar_ctrl checks
       the residue with the fast and slow corners' own K (186 and 163).
     - ``make test-rtl``.
   * - 19
     - A bridge drawn at 1.33 C_u moves the zero by about 9 codes.
     - minor
     - The bridge is 4.92 um on the extracted core, after the bit-6 units
       moved to the edge columns (doc/notes.rst).
     - Bench ``trim`` (zero code printed).
   * - 20
     - The kit holds MIM mismatch coefficients of 0.47 and 2.8 %·um.
     - note
     - The model reports both.
     - Bench ``model`` prints ``dnl_cal_lsb`` and ``dnl_cal_older_lsb``.

4 Review of the complete converter
----------------------------------

The complete converter was read at its landing from its netlists, its layout
and plot, the model's parameter file and a clean clone's sign-off run, with
the top plates of one conversion at tt_1v80_27 and further runs of the
converter and the model. The effective bit weights were computed from the
couplings in the model's parameter file with X and Y floating. The changed
plan was then reviewed by hand calculation. Findings 24, 26, 32, 34 and 35
concern the drawing of the remaining cells and the decision figure, and name
their rows of ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - No
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 21
     - The drawn wiring made the upper weights uneven. Against bit 6, bit 9
       was heavy by 1.04 LSB at tt_1v80_27 and 1.22 LSB at ff_1v98_125,
       bit 8 by 0.55 to 0.65 LSB and bit 7 by 0.12 to 0.16 LSB. The trim
       matches the lower segment to bit 6 only, so about 0.4 LSB of DNL
       stood at the transitions beside 256, 512 and 768 before any
       mismatch, and the calibrated DNL reached 0.78 LSB, the INL 1.24 LSB
       and the SNDR 57.5 dB at ff_1v98_125.
     - serious
     - The array was redrawn with one node a column on a metal5 strap over
       the whole grid, one via4 a unit, and a vss metal4 sheet with the
       same window around every unit (doc/notes.rst).
     - Bench ``model`` prints each upper bit's weight error and the
       systematic part of every major transition at every corner; row
       ``transition_systematic``: 0.038 to 0.051 LSB at the four corners
       in the CI run of 934ac07, each upper bit within 0.04 LSB of its
       nominal weight.
   * - 22
     - The model read one code off the transistors at every corner, always
       the same way (253 for 252, 771 for 772), and its gain lay about
       0.2 % below theirs.
     - moderate
     - The model took both sides' node totals from the p side, and the
       extracted n plate is 2.3 fF heavier on X and 7.8 fF on Y. Each side
       is now fitted on its own, and the sampling run is loaded with the
       node total.
     - Bench ``model`` prints its full scale beside the transistors' of its
       node run (row ``model_fullscale``, 0.05 %); row ``model_codes``
       holds adc.model_error_lsb at 0 at every corner. In the CI run of
       934ac07 the codes agree at every corner and the full scales within
       0.0016 %.
   * - 23
     - Bench nodes and bench model gave two totals for one node (633 fF
       against 668 fF on X at tt_1v80_27).
     - minor
     - Bench ``nodes`` is the model's node run.
     - Bench ``nodes`` prints the model's totals of each side.
   * - 24
     - Decisions against residues below the simulator's accuracy decide
       nothing either way, and bench adc did not print how small its
       judged residues got.
     - moderate
     - Left for the drawn comparator.
     - Pending row ``decision-figure``.
   * - 25
     - Benches sample and switch were not run by the sign-off, yet the
       datasheet quoted their figures.
     - moderate
     - Own rows of both benches at every corner.
     - Rows ``sample_*`` and ``switch_*``; the bootstrap overstress row
       stands on the pending list with its figure.
   * - 26
     - The reference decoupling lay in sar_core, in no drawn cell.
     - minor
     - Left for the cell sar_decap.
     - Pending row ``decap-cell``.
   * - 27
     - Twenty offset samples fix sigma to about 16 %, and two seed sets
       gave 2.2 and 3.1 mV against the 3.5 mV budget of the trim reach.
     - moderate
     - ``make offset-200``, outside CI, over seeds 1 to 200 at tt_1v80_27.
     - Sigma 3.15 mV, so 1.1 sigma (3.46 mV) stays under the budget that
       the reach rows use (doc/notes.rst).
   * - 28
     - CI took 30.2 minutes with two cells drawn.
     - note
     - The tests run beside the converter's sign-off, bench adc uses KLU,
       and the whole-converter bench starts first.
     - ``.ci/run`` prints the time of each phase: 26.9 minutes in the CI
       run of 934ac07.
   * - 29
     - The gain is 12.7 % to 16.3 % high against plus and minus Vref.
     - note
     - Reported as it is, with the full scale by corner.
     - Datasheet table of full scale by corner.
   * - 30
     - A budget on each upper bit does not bound the DNL, because three bits
       add at a major transition.
     - serious
     - The budget is the systematic part of each major transition.
     - Row ``transition_systematic``, 0.25 LSB at every corner.
   * - 31
     - A unit beside a bridge or calibration unit couples about 0.1 fF to
       its X or Y plate.
     - serious
     - The bridges and calibration units sit in a middle row between
       dummies, with a row of dummies above and below.
     - The printed weights of the redrawn array at every corner.
   * - 32
     - The decision row passes or fails by where the residues fall, and the
       drawn comparator's systematic offset is not in the judged residue.
     - serious
     - Left for the drawn comparator.
     - Pending row ``decision-figure``.
   * - 33
     - Equal full scales do not make equal codes, since the kick, the INL
       and the bootstrap's feedthrough use the rest of the margin.
     - moderate
     - Bench adc prints the largest difference between the model's and the
       transistors' residue before each decision.
     - Row ``model_residues``, 0.1 LSB: 0.071 to 0.193 LSB in the CI run
       of 934ac07, missed at tt_1v80_27, where the model calibrates one
       code above the transistors (pending row
       ``odisar:spec:model_residues``).
   * - 34
     - The locked comparator row said schematic, which a layout key would
       turn into the extracted comparator.
     - moderate
     - The locked description now names both; sar_comp is not drawn yet.
     - Pending row ``comparator-layout``.
   * - 35
     - Bench adc took 988 to 1024 s a corner before three more cells are
       extracted, and a tight tolerance would apply to the whole run.
     - moderate
     - KLU on both decks of bench adc; the conversions keep the default
       tolerance and the full-scale deck runs at 1e-4.
     - CPU time of each bench adc corner: 751 to 785 s in the CI run of
       934ac07.
