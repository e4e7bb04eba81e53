Design review
=============

The plan was reviewed twice before circuit work, each time by reading the requirements and the
plan and working concrete cases by hand and with small ideal-loop models. Nothing was simulated on
transistors in either review. Later readings, after the first cut, used its runs and its stops. The table keeps every case that held, what was changed, and the test or
run that now covers it. Where the covering part is not built yet, the case stands in
``signoff/pending`` under that part.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Restarting each resonator and integrating in the same phase, with res2 reading a fresh y1,
       gave an NTF denominator of 1 + z^-2 - z^-4 (poles at 1.27), and a variant moved the carrier
       by two cycles so that the demodulated sign flipped.
     - blocking
     - The loop is written as difference equations. res2 takes y1[n-2] through two alternating
       sampling pairs, and the DAC acts on v[n-2] through a one-cycle register.
     - ``mod`` (x = +250 fF must read a positive D near +0.5) and ``mod_span`` (x = -350 fF, negative D)
       on transistors, figures in the README.
   * - R2
     - Sign plus 5 bits at 8 fF cannot meet both the 8 fF step at the slow capacitor corner and the
       240 fF range at the fast one.
     - blocking
     - Sign plus 6 bits with a 6 fF unit, 63 units per side, each its own instance.
     - ``trim_array`` at typ, slow and fast with 5 mismatch samples, over all 127 signed codes.
   * - R3
     - D follows the on-chip DAC capacitance, so a fixed nominal gain reads 9 to 11% off at the
       capacitor corners.
     - blocking
     - The estimate is 2 C_DAC D with C_DAC measured in the same run at that corner.
     - ``mod`` at slow and fast, which print the raw ``d`` beside ``cdac_ff`` (README).
   * - R4
     - Keeping a bit only while the count keeps its sign truncates, and a 64-cycle count misreads near
       code boundaries, so 16 to 23% of searches ended above 8 fF.
     - serious
     - Keep a bit while the sign-corrected count stays above minus half a step, wait 32 cycles
       before each count.
     - Not built yet. The search logic is pending.
   * - R5
     - A plain mean over 160 or 300 cycles errs by up to 19 fF.
     - serious
     - Every estimate uses a triangular window after 32 settling cycles, now 128 cycles long (R25).
     - ``tests/demod.test`` (known answers, wrong edge, wrong CPH order, bad input).
   * - R6
     - The noise budget mixed signal definitions and overrated quantization.
     - serious
     - The test input is a 250 fF sine on the carrier, quantization is budgeted at -85 dBc.
     - Not built yet. The model and ``sndr_peak`` are pending. ``ota`` prints the input noise at
       640 kHz from .noise, an estimate.
   * - R7
     - Searching on transistors at every corner did not fit the CI time.
     - serious
     - CI seeds the search with the transistor offset and applies the found code as pins. The whole
       modulator is budgeted at 1.0 CPU second a cycle.
     - CPU seconds per cycle and MOS count are recorded in the README from a named ``mod`` run.
   * - R8
     - 60 ns of slewing and 7.6 tau of 17 ns are longer than the P2 phase.
     - minor
     - tau of at most 16 ns and 55 ns of slewing, 177 ns in all.
     - ``settle`` measures from the P2 rising edge and prints the P2 width beside the time.
   * - R9
     - At full scale the loop overloads, since D reaches its limit only at x = 500 fF.
     - serious
     - Usable range of +-400 fF, an overload test in the model, and one transistor overload run.
     - Not built yet. The model's overload test and the recorded transistor run are pending.
   * - R10
     - res1 reaches 0.27 V per side at -350 fF with 6 pF storage capacitors.
     - minor
     - 7 pF per side per path.
     - ``spice/res1.sp``, and ``mod_span`` at -350 fF on transistors.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A 500 fF DAC per side driven by VREF delivers 0.5 pC, the charge of x = 500 fF, so the stated
       D = x/(2 C_DAC) with C_DAC = 500 fF was off by two.
     - serious
     - Each side of DAC1 is two 250 fF units driven complementarily (VREF to VSS or back), and C_DAC is
       one unit. Full scale is 2 C_DAC = 500 fF and x = +250 fF reads D = +0.5.
     - ``mod`` on transistors (D near +0.5 at +250 fF, estimate within 10 fF), met at slow and fast.
   * - 2
     - The planned search leaves up to 8.8 fF, up to 9.7 fF with slow-corner capacitors, and nine fixed
       samples pass about 97% of the time anyway.
     - serious
     - The search must decide the sign and every bit on the sum of four successive 64-cycle counts, and
       its model sweep of 1000 imbalances with slow-corner capacitors must leave every residual below
       8 fF.
     - Not built yet. Stated on the pending rows of the search.
   * - 3
     - With a balanced bridge the residual row passes even with a dead or reversed sign bit.
     - serious
     - TRIM[6] = 0 adds M times the unit to x and TRIM[6] = 1 subtracts it. Every residual and drift
       run has a baseline imbalance near +-200 fF, chosen from the sample's seed.
     - ``trim_array`` (a positive code must give a positive x), ``trim`` and ``drift``.
   * - 4
     - A start-up bench that takes its final value from its own run passes a bias that never starts.
     - serious
     - The final value comes from a separate operating point at the same corner, the ramp starts with
       every node at zero, and a current that never comes within 5% fails.
     - ``bias``.
   * - 5
     - With CPH taken as the excitation phase, BS times c selects only the cycles without input and
       D reads about zero.
     - serious
     - CPH is defined for the BS bit present at the same CLK rising edge, 0 to 3 meaning
       c = +1, 0, -1, 0. The demodulation uses the pins unshifted.
     - ``mod`` (known sign and magnitude on transistors), ``tests/demod.test`` (wrong CPH order fails).

Review of the first whole-modulator cut
---------------------------------------

The first cut on transistors was reviewed from its netlists and benches, from a clean-clone CI run,
and by re-running its failing conversion with every node saved over the last cycles before the stop.
A reviewer with only the requirements and the revised plan then recomputed the budgets. The cases
R16 to R18 come from that second reading.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - The whole-modulator transient stopped with "timestep too small" at clock edges and cost
       4.5 CPU s a cycle with 474 MOS.
     - blocking
     - Every drive plate moves on a late phase edge and holds through the gaps, DEC is buffered from
       the register, and every node of the macro stays within the rails (R24). The conversions run at
       reltol = 1e-4 with a 10 ns ceiling and no breakpoints of their own, and the supply ramps are
       written in 1 ns segments. At reltol = 1e-3 about half of them still stopped. The causes of each
       stop are in ``doc/failures.rst``.
     - Every conversion of CI (``mod``, ``mod_span``) at every corner, ``rails`` and
       ``edges``, and the measured cost in the README. The cost a cycle and the MOS count still miss
       their budgets, and ``edges`` still stops at typ, and all three stand in ``signoff/pending``.
   * - R12
     - The OTA's white noise left the in-band estimate about 0.6 dB short at fast.
     - serious
     - The input pair carries most of the current and the noise. White noise is now 7.5 to
       8.5 nV/rtHz over the corners (``.noise`` estimate).
     - ``ota`` (rows ``ota_white_noise``, ``ota_crossover`` and ``noise_estimate`` of our own). The
       estimate still misses 78.4 dB at fast (78.25 dB after three recorded attempts) and stands in
       ``signoff/pending``.
   * - R13
     - res1 did not settle to 0.05 % within P2 at slow.
     - serious
     - The tail came from the CMFB's switched capacitors reaching the outputs through small switches.
       Compensation capacitors between the outputs cut it.
     - ``settle`` at slow (``settling`` row), on the schematic.
   * - R14
     - The trim bench could not finish its two conversions inside CI.
     - serious
     - Every conversion runs 16 + 32 + 128 cycles. At reltol = 1e-4 the bench's 18 conversions still
       take over an hour on 8 cores, so it runs outside CI, in ``make residual``. At reltol = 1e-3
       they would still take about 6300 CPU s, past the 3 CPU hours beside CI's other benches, and
       the estimate moves by about 1 % there (README, Simulation cost).
     - Not covered in CI. ``make residual`` at typ, slow and fast with 3 samples each was run on this
       netlist, and every conversion finished (README; ``signoff/pending``).
   * - R15
     - A missing or garbled seed silently gave every sample the same imbalance.
     - minor
     - The trim bench fails without a seed or on a garbled one.
     - ``tests/modrun.test`` (``imbalance-bad-seed``, ``trim-bench-no-seed``, ``trim-bench-garbled-seed``).
   * - R16
     - The kT/C term left out the released storage pair's switches.
     - serious
     - The estimate counts kT·βC_s·C_L/(C_L + βC_s), with C_L from the bench at that corner.
     - ``ota`` post script (``tcl/noise.tcl``, ``tests/noise.test``).
   * - R17
     - A delayed phase also falls late, so the drive plates moved in the gap.
     - serious
     - The drive levels change only on the late edges (DRV and MCLK), after the summing-side switch
       has closed, and are held by latches through the gaps.
     - ``phases`` (rows ``phases_errors`` and ``drive_lead``), the plate figures of every conversion
       (rows ``plate_excursion`` and ``trim_plate_excursion``) and ``rails``.
   * - R18
     - The CI time rested on an untested cost per cycle.
     - serious
     - The cost is measured on a named 20-cycle run at every corner (``make cost``) before CI is sized.
     - The measured cost and CI time in the README.

Review of the simulation plan and of the stops
----------------------------------------------

Two more readings of the plan, with the requirements and the first cut's measured cost and stops,
gave the following cases.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R19
     - Ideal conversion phases would keep clkgen out of the loop at slow and fast.
     - blocking
     - Every conversion runs the whole macro with clkgen from the CLK and RST_N pins.
     - ``mod``, ``mod_span`` and ``rails`` at every corner (``trim`` in ``make residual``), ``phases`` rows.
   * - R20
     - The cycle count missed the agreement row, the resets and the faults.
     - blocking
     - Every row's corners and samples are counted with their resets, and faults aim at block
       benches.
     - The README's cost and CI time. The planted circuit fault reruns ``bias``. The trim array's
       layout fault and a schematic edit of the drawn OTA rerun LVS.
   * - R21
     - An extracted cell is evaluated finger by finger.
     - serious
     - Drawn cells count their fingers in the device budget. The macro simulates the extracted core
       with the parallel fingers of each device merged (``make merged``), which keeps the
       schematic's device count.
     - ``make cost`` on the 20-cycle run at typ: 7.92 CPU s a cycle and 717 MOS on Magic's netlist,
       4.66 s and 425 MOS merged, 4.49 s on the schematic (README). ``tests/fingers.test``.
   * - R22
     - Ideal bench sources add breakpoints of their own.
     - serious
     - The conversions no longer use ideal phases, and the step-guide sources are gone. The bench
       clock keeps four corners a cycle. The supply ramps add 50 corners once, in the first 50 ns.
     - ``make cost`` (points a cycle).
   * - R23
     - The search around the model would step like the nominal unit, not the drawn array.
     - serious
     - The trim bench measures the sample's own bit weights by a charge run of its array and picks the
       code on them.
     - ``make residual`` (``tests/modrun.test`` for the weights and the code). The search itself is
       pending.
   * - R24
     - Nodes beyond the rails stop the conversions.
     - blocking
     - Drive levels change after their switch has closed, the late input sits next to the output in
       the stacks, every net carries its wire load, and the blocks that ran away in the iterates
       (trim's sign mux and plate drivers, clkgen's delays and MCLK, the comparator's latch) were
       rebuilt. The bias block's start-up node, pulled below VSS by the supply ramp, is coupled to
       VDD.
     - ``rails`` at every corner, ``rails_span``, ``rails_trim`` and ``rails_step`` at typ (rows of our
       own, 200 mV), and every conversion finishing.
   * - R25
     - The conversions ran longer windows than the rows need.
     - serious
     - Every conversion runs 16 reset, 32 settling and 128 window cycles.
     - ``benches/modulator.inc``, and the README's cost and CI time.
   * - R26
     - The per-cycle limit overran the 3 CPU hours.
     - serious
     - 1.8 CPU s a cycle at the dearest corner, measured on 20 cycles after reset.
     - ``make cost``. The limit is missed and stands in ``signoff/pending`` with its attempts.
   * - R27
     - Ten finished runs at typ cannot show that CI will finish.
     - serious
     - Acceptance rests on margin (``rails``, plate figures, ``edges``), and CI's conversions are run
       again at two further step ceilings outside CI (``make ceilings``).
     - The recorded run of ``make ceilings`` in the README.
   * - R28
     - ``rails`` missed the states that CI converts in.
     - serious
     - ``rails`` saves every node from t = 0 and adds, at typ, x = -350 fF, a +200 fF baseline with its
       code applied and a code stepped every 8 cycles, and every conversion prints its plate excursion.
     - ``rails``, ``rails_span``, ``rails_trim``, ``rails_step``, ``plate_excursion``.
   * - R29
     - A rails row alone can pass a netlist that stops.
     - blocking
     - A run that does not reach its stop time fails its bench, ``edges`` must finish 176 cycles at
       reltol = 1e-3 at every corner, and every net carries its wire load. The logic nodes of clkgen,
       dac and comp carry 20 fF edge-rate capacitors, since ``edges`` had stopped in about one run in
       three at other step ceilings and at the crossings.
     - ``edges`` (row ``edges_finished``), ``benches/rails.tcl`` (a short record fails), the
       conversions' demodulation (too few clock edges fails). Outside CI, ``edges`` at step ceilings
       of 8 to 12 ns and at the crossings (``doc/failures.rst``, ``doc/crossings.rst``).
   * - R30
     - The plain-load ``ota`` bench hid OTA1's 47.6 deg at slow in the macro, and res1 settled in
       416 ns.
     - blocking
     - Wider output-side window gates in res1 and res2, and wider CMFB share gates.
     - ``ota`` (loops of the macro), ``settle`` (held P2s).
