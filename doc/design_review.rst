Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. They worked concrete cases
through it by hand and reported only faults they could show. A second reading of the plan later added cases
R1 to R4. The plan carries every fix below, and no limit was eased. The last column names the bench or run
that covers each case, or says that the part is not built yet, in which case the case stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Pump sign. UP drove current into ``vtp`` and raised ``vd``, which lowers the frequency. With fb 1 ns late
       the loop ran to a rail.
     - Blocks rows 5 to 7 and lock
     - UP sinks from ``vtp`` and sources into ``vtn``.
     - ``pump`` bench sign case (a late fb must raise the frequency, else the bench fails). ``loop`` bench
       prints the first cycles' skew, which must shrink.
   * - DR2
     - Varactor bias. Gates on the tank and sources at ``vcm`` put each C-V step at a crest, so Kvco at
       ``vd = 0`` was 0.1 to 0.3 of its value at 0.5 V and bandwidth spread 0.7 to 4.6 MHz.
     - Blocks row 5
     - Varactor gates AC-coupled and biased through res_high_po, so each step is centred at ``vd = 0``.
     - ``osc`` bench prints Kvco at ``vd`` = -0.4, 0 and +0.4 V at every corner, for the band code closest
       to 4 GHz. Kvco is not yet printed for every code.
   * - DR3
     - Pump trim keyed to the band code, although Kvco at lock does not follow the band code.
     - Risks row 5
     - The trim measures Kvco by counts at ``±vcal``.
     - Not built yet (logic and model).
   * - DR4
     - Coupling order. The wiring favoured Q leading I, so every start settled in the wrong order.
     - Blocks row 4
     - I+ is driven from Q+, Q+ from I-, both through the lag.
     - ``quad`` bench: kicks on I+, I-, Q+ and Q- at every corner and seed, figure ``i_leads_q``. Every kick
       settles with I leading Q at tt and ff.
   * - DR5
     - The wake preset discharged the lock voltage with the common mode and cost 2300 ppm.
     - Blocks row 6
     - ``pre_cm`` is for cold start only. On wake the pump runs with ``hold``.
     - Not built yet (standby path and model).
   * - DR6
     - Divider restart. A ripple counter held in reset restarts anywhere in 8 ns.
     - Blocks row 6
     - Asynchronous preset of all four stages, a ``slip`` input, and a wake that slips from ``lead``.
     - ``div`` bench at every corner, rows ``div_preset_repeat`` and ``div_slip_step``. The wake that uses
       them is not built yet.
   * - DR7
     - Relock budget at the slow corner, with junction leakage at 125 °C.
     - Risks row 6
     - Budget at ss with 300 ppm droop.
     - ``pump`` bench prints the standby droop. The relock run is not built yet (model).
   * - DR8
     - Static phase error at ss from a reset overlap that grows at 1.71 V and 125 °C.
     - Blocks row 7
     - Reset delay sized at ss, side mismatch at most 8 %.
     - ``pump`` bench at ``vd`` = -0.6, 0 and +0.6 V at every corner (row 7), and row ``pump_dead_zone``.
       Mismatch is not simulated yet.
   * - DR9
     - Quadrature statistics and loads. A passive dummy on the Q tank misses the divider's load by 2 to 3 fF.
     - Risks row 4
     - Budget with 3σ, first stages at L of 0.3 µm or more, a powered replica divider on the Q tank.
     - ``osc`` and ``quad`` benches load both tanks with a divider. ``osc`` prints the I/Q tank frequency
       difference.
   * - DR10
     - Sequencer exits. A stopped ``ref``, a band found without lock and sleep during search had no way out.
     - Risks the logic bench
     - Watchdog on fb, ``calfail`` after two failed searches, ``codes_valid``.
     - Not built yet (logic).
   * - R1
     - Relock relies on charge left in the filter, so a standby of 2 ms or more drifts 6000 ppm and relock
       takes about 2.3 µs. Row 6's single 100 µs run cannot show it.
     - Risks row 6
     - Digitise the locked ``vd`` before standby and preset the filter from that code on wake. Run row 6 after
       a standby long enough to discharge the filter.
     - Not built yet (standby path and model).
   * - R2
     - One slip moves fb by 500 ps, so half of all restart phases have no setting within 125 ps, and ``win``
       cannot see 125 ps.
     - Risks row 6
     - A 250 ps step by selecting the inverted ÷2 output, with a centred stopping threshold. Take row 6 as the
       worst of restart phases spread over one step.
     - Not built yet (wake sequence).
   * - R3
     - ``model_err_pct`` divided by the initial 1 ns step, so a loop with 1.4 times the model's gain read 16 %
       and passed.
     - Risks rows 2, 5, 6
     - Also compare the times at which the skew falls to 50 % and 20 % of the step, interpolated between
       cycles, and report the largest error.
     - Not built yet (model comparison).
   * - R4
     - Kicks on single nodes excite both phase orders, so a stable Q-leads-I state would never show.
     - Risks row 4
     - A start from an established Q-leads-I oscillation, which must turn into I leading Q.
     - ``quad`` bench start from an established Q-leads-I oscillation at every corner and seed (row 4). The
       case holds at ff, where the wrong order persists in every seed, so the coupling lag must still grow.
