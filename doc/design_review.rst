=====================
MAHIX design review
=====================

1 Scope
=======

The architecture plan was reviewed before any circuit was designed. The readers had only
the specification and the plan, worked concrete cases through it by hand and with a small
Python model of its relations, and reported faults that they could show. A second reading
of the plan added cases C1 and C2. The plan was fixed as listed, and each finding is held
by the test or run named in the last column. A run marked pending is not built yet and
stands in ``signoff/pending``. The figures in the failing cases come from that reading,
by hand and with the Python model of the plan, not from a simulation of the circuits.

2 Findings
==========

The findings are listed below in the order they were raised.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 26 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
   * - R1
     - serious
     - The integrator was released after the first reset cycle, so the second reset
       cycle integrated x - D of a meaningless code. DC error 1.1 to 1.6 % of span at
       OSR 32, and up to 8 % with a cleared code of 0.
     - CI stays shorted and the feedback DAC parked through both reset cycles and the ph2
       of the first counted cycle. The first integration is x - D[1].
     - ``adc_dc`` rows, each converting after the opposite full scale.
       ``tests/test_loop.py::test_dense_dc_sweep_within_bound`` (M = 32 and 128).
       ``seq_bench`` checks the reset and first-cycle controls at every half tick.
   * - R2
     - serious
     - The counted window was off by one. A frame of M + 1 decisions gives a 6 % gain
       error.
     - A frame is exactly D[1] to D[M], with its mark on D[1]. A conversion takes
       M + 2 cycles.
     - ``tests/test_loop.py::test_known_answer_osr32`` and
       ``test_window_off_by_one_misses``. ``tests/test_decimator.py`` rejects frames of
       M - 1 and M + 1 codes. ``adc_dc`` splits its record with the same check.
       ``seq_bench`` checks frame and code against the model's decisions at OSR 32 and
       128.
   * - R3
     - serious
     - In reset both top plates sit at VCM, so a strobe would leave the comparator
       metastable and the sequencer would read X.
     - No strobe in reset, CMP ignored there, SAR register cleared.
     - Row ``seq_reset_unknowns``, with CMP driven to X before, during and after reset.
       The ``adc_dc`` record is read as 0 and 1 only and fails on a mid-rail code bit.
   * - R4
     - serious
     - A plain AC deck of a switched-capacitor loop has floating nodes, so its operating
       point is singular or silently becomes one at another bias.
     - Loop benches take the operating point from the clocked circuit, hold floating
       nodes there through very large resistors and fail beyond 1 mV of difference.
       DM and CM loops are probed in ph1 and ph2.
     - ``ota_int_loop`` and ``ota_add_loop`` print ``op_diff_mv`` beside each margin.
       ``tests/test_loopgain.py`` checks the margin on a known two-pole loop.
   * - R5
     - moderate
     - The result relation had the wrong sign and scale.
     - D = X - (1 - z^-1)^2 e = X + (1 - z^-1)^2 E / gamma.
     - ``tests/test_loop.py::test_decisions_follow_second_order_relation`` and
       ``test_residue_sign_matters``.
   * - R6
     - moderate
     - Read on the top plate, plate-B injection at the hold shows about 7 times too small.
     - The residue is read across Cd after plate B opens.
     - ``quantizer_residue``.
   * - R7
     - moderate
     - The DC budget left out the residue path and the growth of the quantization bound
       with c. With a 40 dB adder it reached 1.45 mV against 1.35 mV.
     - Budget lines added. Adder A0 of at least 50 dB, systematic residue error at most
       3 mV at typical, c at most 1.1.
     - ``adc_dc`` rows. ``ota_add_loop`` prints the adder's gain. ``quantizer_residue``
       prints the systematic part apart.
       ``tests/test_loop.py::test_coefficient_above_one_stays_near_bound``.
   * - R8
     - moderate
     - Start-up was budgeted for the bias alone. Switched-capacitor CMFB from zero charge
       needs about 12 cycles more.
     - Bias settles within 6 us with at most 1 pF on the 100 nA node. CMFB capacitors are
       preset in reset. ``ready_us`` is taken on the whole converter.
     - ``startup``.
   * - R9
     - moderate
     - CI time came to about 225 CPU minutes against 240.
     - Run counts planned per bench, a residue run of at most 15 s, agreement runs at
       typical only.
     - CPU times in ``README.md``, section 5.
   * - R10
     - moderate
     - The feedback-DAC mismatch term was overstated, and the floor on Cu had no basis.
     - Term budgeted at 30 uV or less. Cu is set by kT/C and OTA noise, floor 100 fF.
     - Stretch rows ``sndr_osr128_ideal_dac`` and ``dac_mismatch_share`` of the model
       bench, which runs the same 20 draws with an ideal DAC at every corner.
   * - C1
     - serious
     - With reset held at power-up and static phases, the adder's switched-capacitor
       CMFB is never refreshed. Its output common mode can settle far from VCM, and a
       start-up figure taken against the 60 us value passes on that wrong state.
     - Both OTAs preset their CMFB capacitors and control nodes while CMRST is high,
       which the sequencer holds for as long as rst_n is low. ``startup`` fails unless
       the 60 us common modes lie within 20 mV of VCM and the bias currents within 5 % of
       their design values.
     - ``startup``, with the project's own rows ``startup_cm_offset`` (at most 20 mV)
       and ``startup_bias_error`` (at most 5 %) at every corner. The bias check found a
       mirror error of 6 to 10 % at ss, since fixed (``doc/design_failures.rst``, 2.6).
   * - C2
     - serious
     - The frame mark on D[1] comes after both the SAR and the integrator have sampled
       cycle 1. A channel switched on the mark is wrong by 2/(M + 1) of the channel
       difference, 6 % of span at OSR 32.
     - The sequencer gives ``rstwin``, high through the two reset cycles. The input may
       change only at its rising edge.
     - Every ``adc_dc`` row converts after a switch from the opposite full scale, stepped
       at the rising edge of ``rstwin`` as the sequencer gives it in the deck.

3 Findings on the first converter
=================================

The first converter on transistors was reviewed in the same way, with its netlists,
benches and clean-clone CI run. Cases D1 and D2 come from that review. D3 to D5 were found
when the quantizer core was drawn and simulated extracted, and D6 when the model bench
searched the comparator's offset. Unlike section 2, the figures
below come from simulations, each named in ``doc/design_failures.rst``.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 26 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
   * - D1
     - moderate
     - Devices copied with ``m`` kept ``mult`` at 1, so one draw with a single unit's
       sigma moved all copies. The integrator OTA offset read 12.5 mV sigma over 20
       samples, against 4.8 mV for the real device.
     - ``mult`` equal to ``m`` on every copied device.
     - ``ota_int_offset``, the stretch row of the same name (20 samples at tt).
       Failure note 2.7.
   * - D2
     - moderate
     - Va was still moving at the top-plate opening, about 1 % short, which returns the
       residue as (1 - eps)E and moves the second zero of the NTF off DC. The DC rows at
       OSR 32 cannot resolve it.
     - Adder OTA at 1.5 times its first-cut currents and widths.
     - Project row ``adder_settling`` (at most 0.5 %, every corner) of ``ota_add_loop``,
       which loads the adder with the quantizer core itself, and project row
       ``residue_return`` of its own bench (E1). Failure note 2.8.
   * - D3
     - serious
     - The quantizer core's inner enable nets had the ports' names in lower case, so
       every switch driver had its input tied to its output in ngspice.
     - Inner nets renamed.
     - LVS of ``mahix_quantizer`` in ``signoff/mahix_quantizer.toml``. Failure note 3.8.
   * - D4
     - serious
     - Plate B of each side ran beside two bottom-plate risers of the other side, and
       took a signal-dependent charge when those plates returned to VIN. DC error 0.58 %
       at tt on the extracted core.
     - VCM shields on both sides of each plate-B riser.
     - ``adc_dc`` rows, which simulate the extracted core. The residue bench reads Cd
       before the bottom plates move and cannot see it. Failure note 5.4.
   * - D5
     - minor
     - The drawn top plates carry about 76 fF, so gamma falls from 0.86 to 0.72 to
       0.75 and, with 4 fF between top plate and plate B, c = (C2/Cd)(7Cu/CI)/gamma is
       1.09 to 1.11, at the plan's bound of 1.1. The residue bench's inputs near the
       thresholds, set for gamma = 0.86, were off their thresholds by up to 85 mV.
     - No trim of C2 or CI yet, since the DC rows hold. The residue bench inputs follow
       the extracted gamma of 0.736 at tt.
     - ``quantizer_residue`` prints gamma at every corner. The model bench fits gamma and
       the loop coefficients in the converter at every corner, and the model takes them.
   * - D6
     - minor
     - The comparator decides by its last state while the input is under about 10 mV:
       a slow ramp flips the decision three times, with nominal devices. The SAR still
       holds the true residue, since that is the charge left on the top plates.
     - Equal inverters ahead of a NAND set-reset latch, and the core redrawn (E3). The
       memory itself came from coarse time points through the decision.
     - Project row ``comparator_memory``. Failure notes 6.2 and 8.1.

4 Findings on the third step and on the later plan
==================================================

The third step (model, sequencer bench and flow, datasheet) was reviewed from its
clean-clone CI run, its netlists, waveforms of two OSR 32 conversions and transistor sine
records, and the plan for the work after it was read in the same way as the first plan.
The failing cases below are the review's own figures. The last column names the test or
run that covers each finding now, with its figures in ``README.md`` and
``doc/design_failures.rst``.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 26 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
   * - E1
     - serious
     - The adder builds Va while the integrator still builds Vi, so the two settle in
       series. The path fit read \|1 - h\| of 0.7 to 2.1 %, and ``adder_settling``, which
       steps Vi at once, could not see it.
     - A direct bench of the return, and a term q (Vi[n] - Vi[n-1]) in the path fit and
       the model. The bench showed the series part to be 0.005 to 0.055 %, and most of
       the error to come from the output coupling of the drawn core, which a
       cross-coupled trim capacitor now cancels.
     - Project row ``residue_return`` of the ``residue_return`` bench (at most 0.5 %,
       every corner), which prints the static and series-settling parts apart.
       ``tests/test_residue_return.py``. The path fit's adder residual fell from 3.1 to
       2.3 mV rms at tt with q. Failure notes 7.1 to 7.4.
   * - E2
     - moderate
     - An adder gain of 50 dB at beta of about 0.3 gives a static return error near 1 %.
     - A0 of at least 65 dB at every corner.
     - ``ota_add_loop`` prints ``a0_dm_db`` at every corner (66.4 to 68.4 dB). The
       ``residue_return`` bench prints the static part.
   * - E3
     - moderate
     - The comparator decided inputs under about 10 mV by its last state.
     - Equal inverters ahead of a NAND set-reset latch. The memory itself came from the
       simulator's time points: with points every 0.045 ns through each decision the
       NOR latch showed 0.007 to 0.016 mV, and the ramp of failure note 6.2 flipped once.
     - Project row ``comparator_memory`` (at most 0.5 mV, every corner, nominal
       devices), whose bench forces fine time points through each trial strobe.
       ``tests/test_memory.py``. Failure note 8.1.
   * - E4
     - moderate
     - CI took 40.5 minutes and 220 CPU minutes alone on 8 cores, and the quantizer fault
       alone reran 80 residue samples.
     - Priced run-time table, faults aimed at their shortest row, shorter whole-converter
       runs.
     - CPU minutes of each bench and the wall time of the clean-clone run in
       ``README.md`` section 7, and the open item ``cpu_budget`` where a figure is over.
   * - E5
     - minor
     - The pending row of the model fault said that it was not caught, but the
       clean-clone run caught it.
     - Row removed.
     - The fault check of ``signoff/mahix.toml``.
   * - E6
     - moderate
     - A transistor record of 32 OSR 128 conversions of a -1 dBFS sine at tt gave
       79.7 dB and a third harmonic of -80.3 dBc, where the noise-free model gave 89.8 dB
       and -100.2 dBc.
     - A sine record outside CI, and the source carried in the model.
     - ``make records-sine128`` at tt and ff_cold and ``make records-sine32``
       (``doc/records.rst`` section 4). The integrator's input compression
       b3 x^3 + b5 x^5 is fitted from the integrator alone on DC inputs
       (``benches/model_sampling.sp``) and carried by the model, which gives the
       records' third harmonic within 0.7 dB at both corners. ``tests/test_model.py``
       holds the output terms that b3 and b5 give. Failure notes 10.1 to 10.4.
   * - F1
     - serious
     - Inverters added ahead of the NOR latch are both high in reset, so the NOR latch
       drops its state after every strobe and the decision inverts.
     - NAND set-reset latch, the outp inverter on the NAND that gives OUT.
     - ``comparator_memory`` and ``quantizer_residue``, which fail on a wrong decision.
       LVS of the redrawn core.
   * - F3
     - serious
     - The later plan adds about 48 CPU minutes to a run of 220.
     - Whole-converter runs under 6 CPU minutes, faults aimed at short rows, total 207.
     - As E4.
   * - F4
     - moderate
     - Settling and gain each took 0.5 % against one 0.5 % row.
     - 0.2 % static and 0.3 % series settling.
     - As E1 and E2.

5 Findings on the fourth step
=============================

The fourth step (the comparator's NAND latch, the residue-return bench and trim, the wider
core switches and the run-time settings) was reviewed from two clean-clone CI runs with the
stock simulator, the netlists, the residue-return and memory results at every corner, the
run times in CI and held-out sine conversions. The last column names the test or run that
covers each finding now.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 26 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
   * - G1
     - serious
     - CI runs the stock ngspice build, about five times slower on the whole-converter
       decks than the default build, and the clean-clone run took 334 CPU minutes, which
       a 2-core machine could not finish in 120 minutes. Run times had been taken with
       the default build.
     - Every bench timed with the stock build. The first conversion of ``adc_dc`` ends
       after two decisions through the sequencer's own reset, and the deck runs at a
       charge tolerance of 1e-13 C. Start-up is recorded to 15.1 us and judged as the
       worst of its last four cycles. Shorter trims and larger steps in the loop benches,
       one reset cycle in the residue-return bench. Each change was compared at every
       corner before it was kept.
     - The clean-clone ``.ci/run`` with ``FARM_NGSPICE=0``: its wall time, CPU minutes
       and per-run table against the ceilings in ``README.md`` section 7, with the
       comparison of every changed bench. Failure notes 9.5 to 9.14.
   * - G2
     - serious
     - The OSR 128 sine record never completed, so the input compression b3 was never
       held to transistors. A held-out record at ff_cold put the model's third harmonic
       more than 10 dB off, and the worst-corner SNDR row was set by a fitting artefact.
     - Both records run with the default build at tt and ff_cold. The compression is
       fitted as b3 x^3 + b5 x^5 from the integrator alone on 16 DC inputs
       (``benches/model_sampling.sp``), which the model bench runs at every corner, and
       the path fit holds it.
     - ``make records-sine128`` with ``SINE_CORNER=tt`` and ``SINE_CORNER=ff_cold``
       (``doc/records.rst`` section 4): third harmonic -80.33 and -91.73 dBc on
       transistors against -79.78 and -91.05 dBc in the model. ``tests/test_blocks.py``
       recovers known terms from a synthetic sampling record. Failure notes 10.2 to 10.5.
   * - G3
     - minor
     - The adder's cross-coupled 0.78 fF trim cancels the drawn core's coupling into its
       own summing node. It returns 0.38 % too much at ss_cold against 0.005 % at tt, and
       holds only for the present routing between the adder and the core.
     - None yet. The row is met at every corner.
     - ``residue_return`` at every corner in every CI run (0.005 to 0.39 %). The trim is
       derived again from the extraction when the adder or the top level is drawn.
