Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. They worked concrete cases
through it by reading and arithmetic and reported only faults they could show. A second reading of the plan
later added cases R1 to R4. The first transistor loop was then reviewed by reading its netlists, benches and
measurement code and by short runs of its own decks, which added cases L1 to L16, and a reading of the plan
revised after it added P1 to P5. The loop that locked at every corner was reviewed the same way, with short
reruns of its decks, which added cases C1 to C12, and a reading of the plan revised after it added V1 to V4.
The wake's circuits were reviewed from their netlists and a sign-off run, and held-out runs at the crossings
added W8 to W10. Cases W1 to W7 are not covered yet and are left out of the table.
This table holds the cases that the work so far covers. The plan carries every fix below, and no limit was eased. The last column names the bench or run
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
     - A 62.5 ps step from a phase select over the master and slave outputs of both divide-by-twos, with a
       centred stopping threshold. Take row 6 as the worst of restart phases spread over one step.
     - ``div`` bench phase steps (row ``div_phase_step``). Row 6 over restart phases waits for the model.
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
     - ``quad`` bench start from an established Q-leads-I oscillation at every corner and seed (row 4,
       ``r4_sequence``). With the lag of L5 the wrong order dies in every seed at tt, ss and ff.
   * - L1
     - The oscillator does not start on the slow corner at -40 °C and 1.71 V. The tank decays to 2.5 mV
       at code 0, because Vtn + \|Vtp\| of cold slow devices leaves a no-tail core no start-up gain.
     - Blocks rows 1 and 4 and lock
     - Cross-coupled pairs on nfet_01v8_lvt and pfet_01v8_lvt, sized for a start-up gain of at least 2 at
       code 0 with the coil at Q 10.
     - ``osc`` bench prints ``startup_gain`` and ``amp_min_v`` at every corner, and ``make crossings`` runs it
       at the crossings. Every code oscillates steadily at every corner and crossing run, but the start-up gain
       is 1.23 to 2.12 against 2, so the case stands in ``signoff/pending`` (``osc_startup_gain``).
   * - L2
     - The ``osc`` bench met row 1 at that crossing by timing the zero crossings of a dying tank.
     - Risks row 1
     - A code counts only when its tank amplitude is steady within 5 % over the last half of the run and
       above the swing that the dividers and buffers need. Otherwise the bench fails.
     - ``measure.steady_amplitude`` with decaying and growing sines that must be refused (unit tests). The
       ``osc``, ``quad`` and ``loop`` benches fail on a tank that is not steady.
   * - L3
     - At ss, code 0, the CML ÷2 output collapses after 7 edges and fb never rises, so the loop cannot lock.
     - Blocks lock at ss
     - ÷2 sensitive with 2x margin down to the smallest tank swing. The replica is biased from an identical
       branch.
     - ``div`` bench rows ``div_sensitivity``, ``div_range_low`` and ``div_range_high`` at every corner, and
       the crossings. The ``loop`` bench checks that the ÷2 runs at exactly half the tank frequency.
   * - L4
     - Buffer mismatch of 1.28 ps rms a buffer gives 1.1 to 7.4° of quadrature error at tt, and at ss the
       Q buffers stop toggling.
     - Blocks row 4
     - AC coupling and self-bias at every stage before the taper, equal L in those stages.
     - ``buf`` bench rows ``buf_sigma`` and ``buf_toggle`` (16 buffers, two mismatch samples at every corner)
       and row 4. ``buf_sigma`` is met at tt and ff but not at ss, and stands in ``signoff/pending``. The
       crossing runs check toggling at ss -40 °C.
   * - L5
     - A coupling lag of 21.5° at ff lets a start with Q leading I persist.
     - Blocks row 4
     - A lag of about 45°, at least 40° at ff, set by res_high_po and cap_mim_m3_1. The bank is recentred.
     - ``quad`` bench start from an established Q-leading-I oscillation at every corner and seed (row 4,
       ``r4_sequence``), and the ``osc`` bench's ``couple_lag`` row (at least 40° at every corner). The
       schematic lag is 53.3° at tt, 59.4° at ss and 46.4° at ff (``osc`` bench, one run a corner).
   * - L6
     - The coil's series loss gives Q proportional to frequency and no corner.
     - Risks rows 1 and 2
     - Q held across the band by a series and a parallel loss, 10 at ss, 11 at tt and 12 at ff.
     - ``spice/coil_pi.spice``; the ``osc`` bench prints ``coil_q``.
   * - L7
     - No wire load on any tank, buffer or output net, and wire loads in the pump cells drawn as MIM devices.
     - Risks rows 1 and 4
     - Plain capacitors named as wire estimates on every net that leaves a cell, in the SPICE levels above.
     - Wire estimates in ``spice/qvco.spice``, ``spice/staquo.spice`` and each bench deck that wires blocks;
       ``osc`` bench prints the margins of row 1 (``margin_low_pct``, ``margin_high_pct``).
   * - L8
     - The CMFB saturates once \|vd\|/2 exceeds 70 mV, so the common mode drifts to 0.58 V at the tuning edges.
     - Blocks row 6
     - A CMFB that senses the average of ``vtp`` and ``vtn`` and stays linear over ``vd`` = ±0.8 V.
     - ``pump`` bench row ``pump_cm_hold`` (200 µs in hold at ``vd`` = ±0.6 V) at every corner, and the fault
       ``cmfb_sign``, which must fail it.
   * - L9
     - Trim steps of 14 %, an extra mirror on one side, and varactor load added to C2.
     - Risks row 5
     - A 5-bit trim in steps of 4 % or less, both sides from one diode, C2 drawn less the varactors' load.
     - ``pump`` bench rows ``pump_trim_step`` and ``pump_side_mismatch``, and the filter's shunt capacitance it
       prints. The crossing runs give at most 4.2 % of side mismatch and a largest trim step of 3.96 %. Bandwidth
       after trim needs the model (not built yet).
   * - L10
     - PFD reset overlap of 159, 211 and 124 ps, and a PFD of 197 devices that sets the loop run's time.
     - Risks rows 2 and 7
     - A smaller PFD with an overlap of at most 110 ps at ss.
     - ``pump`` bench row ``pfd_overlap`` at every corner. The jitter budget at the measured overlap needs the
       noise budget (not built yet).
   * - L11
     - ``locked`` read 1 when fb stopped 56 cycles before the end of the run.
     - Risks lock rows
     - Judge the last 16 reference edges of the run, each with an fb edge within ±100 ps.
     - ``measure.lock_figures`` unit tests with fb that stops early or inside the window; the ``loop`` bench.
   * - L12
     - Mutations of the measurement code survived its tests, and several figures were computed in the
       benches with no test.
     - Risks every row
     - Each computation in the measurement module with a known-answer test. Power as a time average.
     - Unit tests in ``tests/``, one for each listed mutation (for example
       ``test_quadrature_error_in_any_spacing``, ``test_lock_figures_one_bad_skew_unlocks``,
       ``test_run_refuses_a_non_zero_exit``).
   * - L13
     - CI installed packages into the system Python, rewrote ``doc/`` plots and took 42 minutes.
     - Risks CI
     - A virtual environment, plots copied by ``make plots``, CI within 30 minutes and 200 core-minutes.
     - ``.ci/run`` on a clean clone with an empty HOME; bench times in the README.
   * - L14
     - The leaf schematics were written by a generator library, and few devices carried a reason.
     - Risks review
     - Each ``.sch`` is the source, with the reason for each size beside its device.
     - Reading. The generators were removed, their schematics reproduced byte for byte and netlisted the same
       before and after.
   * - L15
     - The bank's open plates sat at vdd, so an off switch saw about 2.5 V from drain to gate.
     - Risks reliability
     - Open plates biased near 1.1 V from ``vpl``.
     - ``osc`` bench prints ``bank_vdg_max_v`` (1.42 to 1.76 V).
   * - L16
     - Varactor gates biased from vdd, so supply pushing was about 50 MHz/V.
     - Risks rows 1 and 5
     - Gate references in the bias cell that track the varactors' threshold.
     - ``osc`` bench prints ``pushing_mhz_v``. The replicas in the bias cell do not track a threshold yet
       (``vgn`` sits near vdd and ``vgp`` at vss), and pushing is -106 to -239 MHz/V, so the case stands in
       ``signoff/pending`` (``varactor_bias``).
   * - P1
     - Relock at ss took 2.25 µs from a 5-bit search and 125 ps steps.
     - Blocks row 6
     - An 8-bit ``vdac`` and a clocked comparator, and 62.5 ps alignment steps.
     - Not built yet (logic, ``vdac``, ``vcomp`` and model).
   * - P2
     - A wake during the standby-entry search found a half-built code.
     - Risks row 6
     - The search runs with the loop closed, and VD_CODE has a valid bit.
     - Not built yet (logic).
   * - P3
     - Unretimed ``phase`` and ``slip`` could give the counter a runt edge.
     - Risks row 6
     - Both retimed to the 2 GHz clock; fb preset early; at most 24 steps.
     - ``phase_sel`` latches each phase's select only while that phase is low, and the counter retimes
       ``slip``. ``div`` bench steps every code at eight request instants across a 2 GHz period and refuses a
       run with a runt or a stray fb period (row ``div_phase_step``). The wake that issues the steps is not
       built yet.
   * - P4
     - Trim, ``vdac`` and pump ranges did not close at the ends.
     - Risks rows 5 and 6
     - A trim in steps of 4 % or less (six bits since V1), a ``vdac`` referred to ``vcm`` (nine bits since
       V2), a pump range of 0.45 to 1.35 V.
     - ``pump`` bench equilibrium at ``vd`` = -0.8, 0 and +0.8 V and its trim sweep. ``vdac`` bench range rows
       at every corner.
   * - P5
     - A 54 MHz band step needed more varactor range than a C-V step centred at ``vd = 0`` gives.
     - Risks row 1 and lock over temperature
     - A bank of about 3.65 to 4.35 GHz, 47 MHz a code, and a varactor range of at least three steps.
     - ``osc`` bench prints ``range_steps_min`` (3.9 to 5.0 band steps).
   * - C1
     - The loop gain was 2.3 to 3 times the plan's. The pump's charge a pulse, as an incremental current, was
       120, 126 and 175 µA at tt, ss and ff against 52, 42 and 65 µA of DC current, so the closed-loop bandwidth
       was 7 to 8 MHz and no trim code reached row 5.
     - Blocks row 5
     - Current sources that never switch off, steered between the output and a dummy node held by a
       follower. The steered pump alone gives 1.00, 1.10 and 0.96 of its DC current from clean pulses, but
       with the detector it still gave 1.5 to 2.4, because the detector's reset ended UP and DN before they
       reached the rail, and the steering pairs commutate too slowly for pulses under about 150 ps. The
       detector's outputs now reach their rails, and both pulses end from one buffered reset, which took a
       14 ps step out of their widths. Each source sits behind a cascode, and the steering pair switches the
       cascode's small drain node.
     - ``pump`` bench prints the ratio at trim codes 0, 34 and 63 (rows ``pump_charge_low`` and
       ``pump_charge_high``) and the linear loop's bandwidth and margin there. The ratio is 1.17 to 1.38, so
       ``pump_charge_high`` stands in ``signoff/pending`` with five recorded attempts. Code 0 gives 1.72 to
       1.85 MHz in the linear loop, so 1.95 MHz lies inside the trim's reach at every corner.
   * - C3
     - Row 7 and the loop disagreed in sign: the pump bench gave +12.6 to +19.2 ps while the loop locked at
       -5.3 to -21.3 ps, because the bench drove fb as a fast ramp and ref with slow edges.
     - Risks row 7
     - The bench takes fb from the divide-by-16 itself and ref through the loop's 50 Ω source with 50 ps
       edges. Both benches give the skew as fb minus ref, positive when fb is late.
     - ``pump`` bench ``static_phase_*_ps`` (signed) beside the ``loop`` bench's ``static_skew_ps``.
   * - C4
     - The filter could be preset only to ``vd = 0``, and slowly (370 ns at ss to 6 mV).
     - Blocks row 6
     - ``pre_dm`` switches from new ``dac_p`` and ``dac_n`` ports onto both C1 nodes and both outputs, sized
       with the ``vdac``'s output resistance.
     - ``vdac`` bench presets the filter from the far end at both ends of the range and at mid-scale, at every
       corner (row ``vdac_preset``).
   * - C5
     - ``lead`` had 68 to 92 ps of hysteresis at ss and changed during the reset, so an alignment that steps
       until ``lead`` changes sign stopped 92 to 155 ps late.
     - Blocks row 6
     - ``lead`` from a NAND mutex on ref and fb with a metastability filter, latched during each reset. Its
       request devices are LVT, so the slower fb edge is not seen late. The synchronisers belong to the logic.
     - ``pump`` bench sweeps the skew from -20 to +20 ps and back in 2.5 ps steps (row ``pfd_lead_threshold``,
       at most 10 ps): 2.6 to 3.0 ps at tt, ss and ff, and 5.7 ps at ss, 1.71 V, -40 °C.
   * - C6
     - The start-up gain at code 0 was 1.23 at ss against the drawn core's 2, with the coil, the other core's
       lag network and the bank switches taking most of the tank's loss.
     - Blocks the drawn core
     - Less loss first: a longer lag resistor with a smaller capacitor, wider bank switches and a 2.45 nH coil.
       Then a cross-coupled nMOS three times wider. The power switch stays fully on.
     - ``osc`` bench ``startup_gain`` at every corner (row ``osc_startup``, at least 2) and at the four
       crossings.
   * - C7
     - The coil's Q followed the process corner, not temperature.
     - Risks rows 1 and 4
     - Q is 12 at -40 °C and 10 at 125 °C, linear between, whatever the process corner.
     - Unit tests of the rule. The ``osc`` bench prints ``coil_q`` at every corner and crossing.
   * - C8
     - Supply pushing was blamed on the varactor references, whose ``vgp`` replica sat at 27 mV drain-source
       voltage. The core's own supply is the larger cause.
     - Risks row 3 with supply ripple
     - Reference devices saturated at every corner, from weak-inversion mirrors, an nMOS replica for ``vgn`` and
       an LVT level shift for ``vgp``. A regulated core supply is later work.
     - ``osc`` bench prints pushing from the core's supply and from the bias cell's supply apart
       (``pushing_core_mhz_v``, ``pushing_ref_mhz_v``), with ``vgn``, ``vgp`` and their shift per volt.
       ``varactor_bias`` in ``signoff/pending`` names the core's supply as the cause.
   * - C9
     - The band was read while the varactor gates were still settling, 0.31 % high at tt for code 9.
     - Risks row 1
     - Codes read over 6 to 12 ns with a drift limit, and the two end codes of row 1 read after 60 ns, five
       time constants of the gate bias.
     - ``osc`` bench prints each code's drift (``band_drift_ppm``, at most 100 ppm or the bench fails) and takes
       ``f_low_ghz``, ``f_high_ghz`` and both margins from the 60 ns runs.
   * - C10
     - The two coils were identical in every quadrature run, while 0.1 % of inductance moved the gate error by
       0.39° at tt.
     - Risks row 4
     - The datasheet asks for a mirrored pair of coils. Every mismatch sample runs once more with the Q coil at
       +0.2 % inductance and -2 % Q.
     - ``quad`` bench ``err_coil_deg`` over 10 seeds at every corner (row ``quad_coil``, at most 2.5°).
   * - C11
     - 10 of 83 mutations of the measurement code survived its tests, and ``pytest.approx`` of values below
       1e-9 tested nothing.
     - Risks every row
     - A test for each mutation. Small values are compared in ps, fF or ns, because ``pytest.approx`` keeps its
       absolute tolerance of 1e-12 even beside ``rel=``.
     - Unit tests (each fails on its mutation).
   * - C12
     - ``div_counter_speed`` read 16 from a counter that stopped, ``buf_toggles`` was 1 for a buffer that
       skipped cycles or swung 0.1 V, and five ngspice warnings passed the benches' error filter.
     - Risks rows of the divider and buffer
     - The counter needs its fb periods up to the run's end. A buffer toggles only when it falls once in
       every source cycle with 0.8 vdd of swing. The five warnings are errors.
     - Unit tests with each failing input. The stricter toggle rule fails at ss, 1.71 V and -40 °C
       (``buf_toggle_cold`` in ``signoff/pending``).
   * - V1
     - Row 5 holds only for loop gains of 0.705 to 1.08 of the nominal, and the spreads that the trim cannot
       see multiplied to 1.67.
     - Blocks row 5
     - Charge a pulse within 0.9 to 1.1 of the DC current, the trim aimed at 0.87 of the nominal gain, and a
       trim from 0.5 to 1.7 of the nominal current. Since 31 steps of 4 % reach only 3.37 of the lowest
       current, short of 1.7/0.5 = 3.4, the trim has six bits: (32 + trim[4:0]) units doubled by trim5, code 34
       nominal, 0.465 to 1.85 of it in steps of at most 3.3 %.
     - ``pump`` bench trim sweep (row ``pump_trim_step``) and charge rows. Row 5 itself waits for the model.
   * - V2
     - Relock at ss took 2.06 to 2.51 µs: slow alignment, and a preset that left out quantisation and
       offset.
     - Blocks row 6
     - A 9-bit ``vdac`` of R-2R ladders with follower amplifiers, a comparator ``vcomp`` with a ``swap`` input
       whose second search cancels its offset, and the 6 mV preset holding quantisation, offset and settling
       together. Alignment in one decision from ``q[3:0]`` waits for the logic.
     - ``vdac`` bench, a search on transistors with the comparator deciding each bit and the preset after it
       (row ``vdac_preset``). ``vcomp`` bench (rows ``vcomp_offset`` and ``vcomp_kick``).
   * - V4
     - The power budget did not close: a core 1.65 to 1.84 times wider for a start-up gain of 2, the always-on
       pump, the second converters, the phase select and the logic gave 38.0 to 40.2 mW against row 8's 40 mW.
     - Risks row 8
     - Tank loss cut before width, so the QVCO still draws about 13 mW at tt with a gain of 3. The power switch
       stays fully on. The buffers and converters are still above their shares.
     - ``loop`` bench power at tt (row ``r8_power``) and ``osc`` bench ``startup_gain``. The shares still
       missed stand in ``signoff/pending`` (``buffer_power``, ``divider_power``).
   * - W8
     - At ss, 1.71 V, -40 °C the closed loop stuck near +162 ps, because the bias references moved by up to
       106 mV over 300 ns after the operating point and the QVCO at a fixed ``vd`` drifted by -4070 ppm.
     - Blocks lock at that crossing
     - The tanks' start pulled the varactor gate networks and, through the ``vgn`` replica, the ``vcm`` tap.
       ``vgn``, ``vgp`` and ``vpl`` now come from buffers, the start-up is kicked and sequenced, and the
       outputs have their own gate line, so every reference settles within 1 mV (0.1 % for a current) in
       0.1 µs of ``en``.
     - ``bias`` bench, row ``bias_settle`` at every corner, and the bias bench at the four crossings. The
       closed loop runs at the four crossings (``make crossings``) and locks at each. It starts from the
       oscillator's settled state, because from the operating point it chased the oscillator's wake
       transient (W10) and at ss -40 °C had not settled in 0.45 µs, and its first cycles' ``vd`` check
       reads whole reference cycles, because at ff -40 °C with high passives ``vd`` carries 95 mV of the
       tanks' feedthrough.
   * - W9
     - The coil case (+0.2 % inductance, -2 % Q) had the favourable sign.
     - Risks row 4
     - Both same-sign cases run on every sample, from the settled reverse run, and the worse is reported.
       The nominal sample also gives the error per 0.1 % of inductance and per 1 % of Q.
     - ``quad`` bench, row ``quad_coil``. It misses at ss (3.9 to 5.1°) and stands in ``signoff/pending``;
       no design attempt is made before the whole specification is built.
   * - W10
     - The oscillator runs hundreds of ppm off its final frequency for 100 ns and more after it starts.
     - Risks row 6
     - The transient from standby (power switch open, then closed) is measured at every corner for the
       model's wake. On the old bias cell its slow part came from ``vgn``, ``vgp`` and ``vcm`` giving way
       under the wake's load step. With the buffered references of W8 it rings by a few thousand ppm for
       40 ns and stays within 10 ppm from 86 ns at tt and 131 ns at ss.
     - ``osc`` bench ``wake_ppm_10ns``, ``wake_ppm_100ns``, ``wake_tau_ns`` and ``wake_settle_ns`` at every
       corner. The model that takes them is not built yet.
