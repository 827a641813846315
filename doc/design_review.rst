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
