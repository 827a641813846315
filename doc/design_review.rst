=======================
Pudrin design review
=======================

1 Findings
==========

The plan was read by reviewers who had no part in it, with the requirement and the plan
alone. Each row below is a fault that they showed with a failing case, worked by hand, and
the fix that the design now carries. The last column names the test or the bench that
covers the fix. Findings R1 to R8 come from the first review, and P1 from a second one.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Sizing the Pi load by the resonance condition at C2,max keeps 1 - w^2 L1 C2 of one
       sign, so the load phase stays inside 180 degrees.
     - serious
     - The L1-C2 resonance lies inside the C2 range (w^2 L1 C2,max is 2.3). The load is
       sized by sweeping equation (3.3) with Q 15 and scoring each candidate by the gain
       at which the trim finds all 32 states.
     - ``tests/test_sizing.py`` (the resonance at C2,max never covers; the search keeps it
       inside), and the phase coverage of ``element`` at every corner
   * - R2
     - A constant-gm current for stage 2 falls to 2.0 to 2.9 mA at the slow, cold corner,
       and the output compression point falls with it.
     - serious
     - Stage 1 keeps the constant-gm current. Stage 2 takes the core's PTAT current plus a
       VBE/R term inside ``bias``, 4 to 5 mA at every corner.
     - ``startup`` (``ic1_ma``, ``ic2_ma`` and both reference currents) and ``p1db`` at
       every corner
   * - R3
     - The output swing for -1 dBm into a 120 ohm load line takes the collector above the
       model card's 1.6 V, with high-impedance base feeds that keep breakdown near BVceo.
     - serious
     - The bases are fed through 250 ohm from the reference diodes. The load line is
       chosen for P1dB at the slow corner, and the peak collector voltage is printed.
     - ``p1db`` prints ``vce_peak_v`` and ``ib_min_ua`` beside ``op1db_dbm``
   * - R4
     - A series DC block at each varactor makes every tap node 9 times larger, so the
       taps settle in 150 to 410 ns, and vmid cannot both return RF and settle.
     - serious
     - The loads are DC-coupled to the hybrid, the element input and the driver input are
       AC-coupled, each ``pi_core`` has its own RF return, and ``vmid`` is a stiff divider.
     - ``function`` changes the state while disabled and measures ``wakeup_ns``
   * - R5
     - Q-15 hybrid windings give -23 dB isolation, which alone leaves 5.3 degrees rms
       with loads placed exactly on the steps.
     - serious
     - The trim composes the element's S21 for every pair from the load grid, the
       four-port of the element without its loads and the driver in place, and applies the
       floor and the common gain to S21. The driver has a 50 ohm input match.
     - ``tests/test_trim.py`` (a pick on S21 beats a pick on the load alone behind a
       -23 dB hybrid) and ``element``, which fails where composition and simulation
       differ by more than 0.1 dB or 0.5 degrees
   * - R6
     - A 16,384-point grid of the whole element, a tone through the whole scan load and a
       P1dB sweep with the DACs in circuit take 75 to 120 minutes on 8 cores.
     - serious
     - ``element`` reads the tap voltages of every code from one transient of the whole
       element, simulates the load grid on the element's own pair of loads alone, and
       composes. ``function`` loads
       only the stepped entries and gates the tone. ``p1db`` steps the tone's power
       within one transient a state and interpolates, which costs less than a bisection.
     - Run times recorded from the CI run in ``doc/run-times.md``
   * - R7
     - A transposed grid keeps its shape, so swapped C1 and C2 would pass.
     - minor
     - The trim fits equation (3.3) to the grid and to its transpose, and refuses the grid
       unless the named orientation fits at least twice as well. It also refuses
       non-finite values and repeated rows or columns.
     - ``tests/test_trim.py``: swapped, truncated, non-finite and repeated grids fail
   * - R8
     - At the fast, hot corner the disabled pMOS mirrors leak into the reference diodes,
       which multiply the leak into Q1 and Q2.
     - minor
     - nMOS clamps hold the references and the bases at vss while ``en`` is low.
     - ``idd`` at ``fast_hot``
   * - P1
     - Once extraction couples the C1 node to the inner C2 node, a C1 branch admittance
       read with both codes stepped together is wrong for other C2 codes, by about 5
       degrees of Gamma_T near an open load.
     - serious
     - The element's own pair of loads is simulated on its shared tap and vmid nets at
       all 128 x 128 code pairs at 28 GHz, one S-parameter run of both ports for each
       pair, so any coupling inside or between the cores is in the grid. No branch
       decomposition is used. The composition is kept for the hybrid and the driver.
     - ``element`` (``grid_fit_named``, and the 0.1 dB and 0.5 degree check of the
       composition on the whole element at 40 pairs)

2 Review of the first cut
=========================

The first cut's netlists and benches were read against the requirement, and one varactor
was simulated alone in the kit's RF mode. That finding (V1) changed the plan, and the
revised plan and the first-cut circuits were read again by a reviewer who had no part in
them, by reading and arithmetic alone. The table below keeps the faults found, in the same
form as section 1.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The varactors ran in the kit's quasi-static MOS mode, which has no channel or
       substrate loss. At 28 GHz and tt the first cut's C1 showed Q 48 to 230 there, and
       Q 2.2 to 7.3 in the RF mode (``rfmode=1``) as 40 units of 4 fingers, so every RF
       figure rested on the flattering model.
     - serious
     - Every varactor is an array of rfnmos units simulated with ``rfmode=1``, as the
       kit's LVS writes that cell. The load is sized again on the unit's own C(V) and
       Q(V), and the driver gain is raised for S21 of at least 4.5 dB at ``slow_cold``.
     - ``benches/varactor.sp`` at every corner and crossing (run by ``signoff sim`` and
       ``make crossings``, since no row reads it), every row of ``element``, and a test
       that the unit of the deck is the unit of ``pi_core``
   * - D1
     - With the gate on the RF node the channel forms only above vmid plus a threshold
       raised by the source bias. Over the DAC's 0 to 0.46 vdd no tap inverts it at
       ``slow_cold`` (Vgs of -0.57 to -0.05 V), so no code tunes.
     - serious
     - Source and drain face the RF node and the gate sits on vmid. The unit is
       qualified over the DAC's real tap range at every corner.
     - ``benches/varactor.sp`` at every corner (``c_max_ff``, ``c_min_ff``, ``ratio``),
       and the taps that ``element`` reads at every corner
   * - D2
     - Magic extracts RF MOS finger by finger. The RF mode's gate offset and bulk
       resistance count once an instance, so single fingers carry a quarter of a unit's
       gate and bulk resistance (Q 9.6 against 7.3 at Cmin), and ``pre_layout=1`` adds
       the model's fringe on top of the extracted wiring.
     - serious
     - The extracted netlist merges each drawn unit's fingers back into one instance
       with ``rfmode=1`` and ``pre_layout=0`` (``make extract``). The 18 units of an
       array are alike and in parallel, so they are written as one instance with m=18,
       as the schematic holds them.
     - ``tests/test_pi_core_extracted.py`` (one instance a varactor, 18 units, RF mode;
       one unit with its share of the strips' coupling to the gates within 10 % in C and
       20 % in Q of the schematic's unit at 28 GHz), and the LVS of the merged netlist in
       ``signoff run signoff/pi_core.toml``
   * - D3
     - A load sized for Q 2 to 7 reaches a floor of about -9.3 dB at tt, but 20 fF of
       wiring at ``p`` and ``q`` drops it to about -14.5 dB, and ``q`` was internal to
       ``pi_core``, so no wire load could be estimated on it.
     - serious
     - ``q`` is a port of ``pi_core``. ``pi_load`` carries the floorplan's estimated wire
       loads on ``p``, ``q``, ``l``, the taps and vmid, and the load is sized through the
       element's own four-port so that its floor holds within 1 dB at half and at twice
       that estimate. At slow_cold it still fell 1.43 dB at twice the estimate after
       three sizings. The drawn core now replaces the estimate: the extraction holds
       27.6 fF on ``q`` and 8.7 fF on ``l``, and the element's floor at slow_cold is
       4.07 dB against the 3 dB of S21.
     - ``element`` at every corner on the extracted core, and the runs at half and twice
       the estimate in ``doc/design-notes.md``
   * - D4
     - ``function`` took 12.1 minutes at ``fast_hot``. Extracted loads with one device a
       finger would add 17 to 69 % to each time point and pass the 15 minutes of a run.
     - serious
     - Units are merged as in D2, so the extracted core adds capacitors but no device
       instance. The runs of ``function`` were timed on the extracted core before CI
       (tt, commit 3f71254, beside two element runs): 6.3 and 6.5 minutes for the wake-up
       runs and 7.1 minutes for the step run. The step run is split in two, so the bench
       runs four ngspice processes at once, and the wake-up runs set its time.
     - ``doc/run-times.md`` from the clean-clone run of 4d58c86: ``function`` took 10.3 to
       11.4 minutes, the longest run of CI. With the model, logic and flow benches added, the
       runs of cf40a29 and 79fea86 passed 15 minutes at tt; the fix is in the design notes,
       section 6
   * - D5
     - signoff supplies ``bias`` and drops a deck's own copy, and the VBE/R loop runs
       through inner nodes, so a Tian probe in a renamed copy would not see a halved
       compensation cap in ``cells/bias.spice``, and a probe written into the cell puts
       an ideal source inside an analog block.
     - serious
     - ``bias_loop`` splices the probe into the supplied ``bias`` netlist at exactly one
       point of the loop and fails unless it finds exactly one.
     - ``bias_loop`` at every corner, its tests, and one run with the cap halved in
       ``doc/design-notes.md``
   * - D6
     - The RF return of ``pi_core`` was one 78 x 78 um cap_cmim, above the kit's largest
       MIM of 75 x 75 um.
     - minor
     - The return is split into cap_cmim of at most 75 x 75 um.
     - ``cells/pi_core.spice`` now, DRC of ``pi_core`` once drawn
   * - D7
     - ``function`` read wake-up at 50, 80 and 490 ns, so a part settling at 120 ns read
       490 ns and failed the 200 ns row.
     - minor
     - Tone windows at 50 ns and every 20 ns from 100 to 200 ns after enable.
     - ``function`` at every corner and the tests of ``measure.settle_time``

3 Review of the landed element
==============================

The element as landed, with every row met on the extracted core, was read again as at a
design review by a reviewer who had no part in it, with short decks on the extracted
netlists. T1 was then confirmed with the element bench moved in temperature and supply.
T1 and T2 are fixed; T3 and T4 stay open for the next step of the plan, where the driver is
brought inside its device ratings and every leaf is drawn. With T2 fixed, ``p1db`` judges states
that a part carries, and at tt the output compression point of one of them, whose loads compress
first, is 1.1 dB short of its row; it stays open in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - A part is trimmed once, at 27 C and 1.2 V. With the typical 27 C table, tt at -40 C
       gave 25.8 degrees rms and 4.2 dB of spread, and a slow part trimmed at 27 C and
       1.2 V and run at -40 C and 1.14 V gave 51.5 degrees rms and S21 down to -12.3 dB.
       Every Vgs (vmid less its tap) scaled with vdd.
     - serious
     - vmid is a replica of the varactor unit at a weighted PTAT current over rppd, and each
       string is fed from vss by a weighted PTAT current from ``bias``, whose core is
       cascoded against vdd. The middle of the varactor's C(V) and its width, read from
       ``benches/varactor.sp``, are followed within 0.5 to 1.0 % of C's range.
     - ``hold`` at ``slow_cold`` and ``fast_hot`` (rows ``hold_rms_phase_error``,
       ``hold_gain_spread``, ``hold_s21_min``, ``supply_pushing``), its tests, and the
       crossings at tt at -40 and 85 C and at 1.14 and 1.26 V in ``doc/crossings.md``
   * - T2
     - ``p1db`` and ``function`` applied the typical table at every corner, so at
       ``slow_cold`` compression was judged at code pairs that no slow part carries.
     - serious
     - Each bench trims its corner's process at the final-test condition inside the bench
       and applies that part's codes. ``p1db`` judges the trimmed states of least and
       greatest gain and the trimmed state with the steepest phase against tap voltage.
     - ``p1db`` and ``function`` at every corner, and their tests
   * - T3
     - Q2 peaks at 2.05 V at P1dB in the states (41, 13) and (48, 36) of the old table,
       above the model card's vce_max of 1.6 V for npn13G2.
     - serious
     - Open: the rated maximum input judged over all 32 trimmed states with ngspice's SOA
       warnings, and Q2 (and Q1 if needed) on npn13G2v or a cascode.
     - Open (``vce_peak_p1db`` in ``signoff/pending``)
   * - T4
     - The extraction keeps capacitance only, and ``drv_core``'s emitter and ground bar is
       one Metal2 strip with vss at one end, worth about 3 dB of the driver's gain with its
       resistance and inductance.
     - serious
     - Open: each reference's emitter joined at its amplifier's, the bar strapped to the top
       metals, and the remaining ladder run in the driver bench.
     - Open (``drv_core_ground_bar`` in ``signoff/pending``)
   * - T5
     - The documents called every row met. Trimmed states with C2 near 70 to 75 miss
       compression at tt and slow_cold, and the rms phase error's mean removal was unstated.
     - minor
     - Both stated in the README and datasheet.
     - Open (``op1db_all_states`` in ``signoff/pending``)
