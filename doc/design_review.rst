Design review
=============

These findings come from a review of the plan against the specification, made before design work
by working concrete failing cases through it, with hand estimates and no simulation. Each line gives
the failing case, its severity, the fix (or the reason for none) and the run of this project that
covers it. Benches are named as in ``signoff/corlex.toml``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A plain diode-connected sg13_lv PMOS cannot hold 3 phiT at 2 nA at fast_hot and stay weakly
       inverted at 2 uA, so the 2 nA code collapses and the span falls near 140.
     - Serious
     - The diode stays as specified. Each diode is a stack of series segments, and the geometry
       was chosen from a sweep of segment length, segment count and width at every corner.
     - ``make logpair-sweep`` (recorded in the log pair geometry note); ``logpair`` at every
       corner; ``span`` at fast_hot.
   * - R2
     - Output conductance at a bare integrator node moves every code and caps the null-loop gain.
     - Serious
     - C_INT is the feedback capacitor of an integrating amplifier, so the summing node stays at
       vrst. The WLR output is cascoded.
     - ``wlr`` (gout_ns, null_gain) at every corner; ``integrator_amp``; ``residual``.
   * - R3
     - Steered currents on vrst move the stored comparator threshold and the null current.
     - Serious
     - Every steered current goes to vdump, a separate buffered node; vrst drives gates only.
     - ``power`` (vrst_move_uv), a tt conversion through all phases with the real bias;
       ``residual``.
   * - R4
     - The held null-loop noise is about six times kT/C and was counted twice.
     - Serious
     - The WLR is parked on vdump in de-integration, so the held error counts once. The held term
       comes from a .noise of the closed null loop.
     - ``noise`` at tt, 27 C and 85 C, at 2 nA, 63 nA and 2 uA.
   * - R5
     - A span scale taken from an assumed n_p of 1.31 gives 175 to 183 codes.
     - Serious
     - alpha is set from the simulated n_p and V_L.
     - ``make span-prediction`` at every corner, against ``converter``.
   * - R6
     - One discarded conversion does not cover the slope mirrors' settling after power-up.
     - Serious
     - valid stays low for N conversions after reset, N taken from ``startup`` at slow_cold.
     - ``startup`` at every corner; the sequencer bench's valid check.
   * - R7
     - At 2 nA vin is near VDDA, where an NMOS switch is off.
     - Minor
     - The input switches are transmission gates.
     - ``converter`` at 2 nA at fast_hot.
   * - R8
     - The comparator output is mid-rail in auto-zero, so the sequencer sees an unknown.
     - Minor
     - cmp is read only during de-integration.
     - Sequencer bench case with cmp unknown in auto-zero.
   * - R9
     - Below about 0.7 nA the comparator is high at the first sample and the counter wraps.
     - Minor
     - Code 0 with under, 255 with over; reset enters auto-zero.
     - Sequencer bench cases for under-range, over-range, reset and clock stop.
   * - R10
     - C_AZ held through de-integration would need under 4 pA of leakage.
     - Minor
     - The WLR is parked, so the hold is 26 us and about 25 pA is allowed.
     - ``wlr`` (hold_uv) at slow_hot and fast_hot.
   * - R11
     - Falling input steps were untested.
     - Minor
     - vin is budgeted at 1 pF with the bench source.
     - ``converter`` row ``input_step_settling`` (see S1), every corner.
   * - R12
     - Comparator delay shifts every code and the residual bench leaves the comparator out.
     - Minor
     - Delay is held to 60 ns and the converter prints the 63 nA code.
     - ``comparator`` (delay_ns) at every corner; ``converter`` code_63n.
   * - R13
     - A fault aimed at the converter adds a serial stage of about 12 minutes.
     - Minor
     - Faults aim at short benches, and one converter corner was timed early.
     - The integrator compensation fault on ``integrator_amp``; converter timing note.
   * - R14
     - The integrator swing is smallest at slow_cold and its headroom tightest at fast_hot.
     - Minor
     - The swing is budgeted at every corner.
     - ``integrator`` row ``integrator_swing`` (headroom of ``vout`` to VDDA over the real
       excursion) at every corner; ``converter`` row ``vout_headroom``.
   * - R15
     - A 5% large-signal Gm error over +/-140 mV costs about 10 codes of span.
     - Minor
     - The WLR target was incremental Gm within 2%. The bump pair is now unequal, so that Gm
       leans against the log diode's expansion at 2 uA, and the span and the linearity are held
       at system level.
     - ``wlr`` (gm_flat_pct, open) at every corner; ``converter`` row ``span``; ``model`` rows
       ``model_inl`` and ``model_dnl``.
   * - R16
     - The plan's text and diagram disagreed on the direction of I_D.
     - Minor
     - I_P sinks from vsum and I_D sources into it, and vout rises during integration.
     - ``integrator`` (ip_na, id_na, deint_us).

Second review
-------------

The plan was read again after the first whole-converter run, once without simulation and once
against that run's waveforms. S1 to S5 came from the reading without simulation, S6 to S12 from
the reading of the plan's changes, and S13 and S14 from the waveforms. Every case below was
checked on the first circuit where a run could show it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A step from 2 uA to 2 nA cannot settle on the 2 nA diode before the next integration,
       and no time was set at which the input may change.
     - Serious
     - The sequencer exports ``window`` (clocks 0 to 127), and the input changes as it falls,
       74 us before the next window. The converter bench steps down as well as up.
     - ``converter`` row ``input_step_settling`` (``vin`` at the next window against the settled
       2 nA level, within 0.5 LSB) at every corner; the sequencer bench's ``window`` checks.
   * - S2
     - The bench source's 1 GOhm shunt draws part of the 2 nA, so the 2 nA code and the span
       read small.
     - Serious
     - Iin is the current leaving ``vin`` into the IP. Each source is corrected by its shunt's
       share at the settled level of its own node, and an ammeter reads that current.
     - ``converter`` row ``input_current`` (within 1% before each window) at every corner.
   * - S3
     - The integrating amplifier's shift of ``vsum`` between phases delays the crossing, and no
       row held the 63 nA code.
     - Serious
     - The comparator compares ``vout`` with ``vsum``.
     - ``converter`` row ``code_63n`` (125 to 131) at every corner.
   * - S4
     - Closing ``sel_in`` onto an ``inp`` still at the ``vref`` level takes charge from the 2 nA
       diode for the whole window.
     - Serious
     - The ``precharge`` cell drives ``inp`` from a buffer of ``vin`` before ``sel_in`` closes.
       The WLR's auto-zero ends at clock 490 so that the precharge lasts 1.6 us, because the
       WLR's input nodes need more than a microsecond to follow.
     - ``kick`` rows ``input_kick`` (within 0.5 LSB) and ``precharge_leakage`` at every corner;
       ``make transfer``.
   * - S5
     - The integrator swing was specified below the reset level, while ``vout`` rises during
       integration.
     - Serious
     - The swing is budgeted above ``vrst`` as one chain with the bias and the comparator test.
     - ``converter`` row ``vout_headroom``; ``integrator`` row ``integrator_swing``; ``make
       crossings`` (fast and hot at 1.08 V).
   * - S6
     - The comparator's stored level leaked through its off switch while the preamplifier sat
       at a rail during the excursion, so it tripped early at fast_hot.
     - Serious
     - Offset stored on 0.3 pF behind a T-switch whose middle node is driven to the stored level,
       and a clamp on the preamplifier output.
     - ``comparator`` rows ``comparator_offset``, ``comparator_hold`` and ``comparator_delay``
       with the corner's real excursion and a 77 us hold, every corner; ``make crossings``.
   * - S7
     - A 3 us null-loop time constant leaves the held WLR noise too large for the noise limit.
     - Serious
     - g_null near 0.1 uS and tau near 10 us. The loop converges over several conversions and
       ``valid`` waits for it.
     - ``noise`` at 27 C and 85 C; ``null_settle`` (stored offset within 0.1 LSB of its final
       value by the first valid conversion); ``residual``.
   * - S8
     - Once the early trips and the kick are gone, the fast_hot span exceeds 215 codes.
     - Serious
     - The span is predicted from block figures at every corner and the scale held within 7%
       of typical before alpha is set. The slope units and their gate diode are thick-oxide
       devices, because the gate current of thin oxide took 7% off alpha at fast_hot.
     - ``make span-prediction`` at every corner; the ``span`` row.
   * - S9
     - The bias, headroom and comparator budgets disagreed on the size of I_P at fast and hot
       corners.
     - Serious
     - The core resistor is rppd, which narrows the bias spread from 3.1x to 1.9x, and C_INT
       is 12 pF.
     - ``converter`` row ``vout_headroom``; ``integrator`` row ``integrator_swing``; the
       crossing at fast and hot with 1.08 V.
   * - S10
     - The ``naz`` leakage budget assumed a faster null loop.
     - Minor
     - The budget follows g_null near 0.1 uS.
     - ``wlr`` row ``wlr_hold``.
   * - S11
     - The precharge buffer needs an NMOS input and enough current to settle ``inp``.
     - Minor
     - Two-stage buffer with an NMOS input pair.
     - ``kick`` at every corner, fast_hot included.
   * - S12
     - The integrator's reset switch has little reverse drive at the top of the swing.
     - Minor
     - The comparator hold runs with the real integrator, its reset switch included.
     - ``comparator`` at every corner.
   * - S13
     - The WLR bench biased both inputs at vdd - 0.3 V with an ideal ``vrst``, which hid the
       slow_cold loss of Gm.
     - Serious
     - The WLR bench takes its inputs from the log pair and its bias and ``vrst`` from the bias
       cell. The input stack was resized for the 0.49 V input at slow_cold.
     - ``wlr`` at every corner at the 2 nA, 63 nA and 2 uA levels.
   * - S14
     - Every residual sample came out positive.
     - Serious
     - The bench reads the return of ``vout - vsum``, which the comparator sees. What remains
       is the I_D to I_P ratio.
     - ``residual`` at both slow corners, 10 seeds.
   * - T8
     - Only the null loop and the integrating amplifier showed their stability. The precharge
       buffer, the slope gate loop that sets I_D (not rerun since its tail became thick-oxide),
       the ``vdump`` follower and the WLR's regulated cascode are feedback loops too.
     - Minor
     - A loop-gain bench for each, cut at one gate with the real load by double injection. Each
       loop holds at least 55 degrees at every corner without a change.
     - ``slope_loop``, ``vdump_loop``, ``cascode_loop`` and ``precharge_loop``, each with its
       phase-margin row at every corner.
   * - T9
     - The noise estimate left out the integrating amplifier and the comparator.
     - Minor
     - Both enter the estimate from their own .noise, and the datasheet says how.
     - ``noise`` at tt, 27 C and 85 C.
   * - T10
     - The comparator's trip error was held over mismatch only at tt, and some samples at
       slow_cold passed -0.3 LSB.
     - Minor
     - The ten-sample row also runs at slow_cold and slow_hot, the residual's corners.
     - ``comparator`` row ``comparator_offset_mismatch`` at tt, slow_cold and slow_hot.
   * - T11
     - The incremental Gm flatness row is missed by design, since the bump pair leans against
       the log diode's expansion.
     - Minor
     - The row keeps its figure and is out of reach with its three recorded attempts.
       Linearity is held by the model's INL and by the transistor transfer.
     - ``wlr`` row ``wlr_gm_flatness``; ``model``; ``make transfer``.
   * - T12
     - At 2 nA the edges that open the window pull ``vout - vsum`` below its reset level, and
       the comparator trips for about 0.3 us during integration.
     - Minor
     - None needed, since the sequencer reads ``cmp`` only during de-integration. Recorded so
       that a later change to that gating keeps it harmless.
     - The sequencer bench's ``cmp`` gating cases.
   * - T13
     - The span held only with nominal devices. Ten mismatch samples of the ``scale`` bench at
       each corner gave 179.5 to 218.5 codes, 7 of 40 outside 185 to 215 (scale matching note),
       from small mirrors near weak inversion.
     - Serious
     - The WLR's tail and turnaround mirrors, the bias outputs that set alpha and the slope
       chain's mirrors got the gate area that their inversion level needs. The tail mirror's
       lower half went to W/L 1/6, which also holds its ratio to I_B at fast_hot and centres
       the span over the corners.
     - ``scale`` row ``span_mismatch`` (ten samples, every corner); ``make scale-sources``;
       ``make converter-mismatch``.
   * - T14
     - The input kick held only with nominal devices: the precharge buffer's 1/1 um input pair
       left its offset on ``inp``.
     - Serious
     - The precharge buffer was resized at the cause of its offset, and the WLR bump's ``inp``
       device, now on top, draws no gate current from ``vin`` (precharge mismatch note).
     - ``kick`` row ``input_kick_mismatch`` (ten samples).
   * - T15
     - Model INL 3.26 LSB at fast, hot and 1.08 V and 3.03 LSB at slow, cold and 1.32 V.
     - Serious
     - Wider, shorter WLR loads; the bump's ``inp`` device on top.
     - ``model_inl_fast_hot_low``, ``model_inl_slow_cold_high``; ``make crossings``.
   * - T16
     - Model INL 3.30 LSB on slow transistors with best-case passives at 1.08 V and 0 C: no
       tail headroom near 2 uA.
     - Serious
     - Upper WLR degeneration diodes 18/16 um.
     - ``model_inl_slow_cold_bcs``; ``make crossings``.
