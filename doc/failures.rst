Design failures
===============

Each entry is a failure met while building Ardiq, with its cause and the fix, or with "(open)" in its
title where no fix has worked yet. The entries under "Drawn core" were met in DRC, LVS or in
simulations of extracted netlists, the first of them on an earlier drawing of the core. All others
were met on the schematic in ngspice.

Modulator and benches
---------------------

Summing nodes walked to -0.3 V after reset
   The summing nodes have no DC path, so their common mode follows the output common mode once reset
   is released. The CMFB had not settled yet and pulled both outputs from 1.18 V to 0.6 V over the next
   ten cycles, which took SUMP and SUMN below ground. Reset now also holds both resonator outputs at VCM
   and lasts 16 clock cycles, long enough for the CMFB to settle first.

Replica capacitor sources cost time points every cycle
   The pulse that measures C_DAC in the bench repeated every 400 ns, which is not a multiple of the
   clock period, so its edges walked through the cycle and added time points everywhere. It is now a
   single step.

Transient stops with "timestep too small" at clock edges
   The whole-modulator transient stopped with "timestep too small, trouble with node vdd" at clock
   edges and during the supply ramp. We found the cause by loading the kit's PSP model through a
   small shim that printed every evaluation with a terminal beyond 20 V. In the Newton iterations of
   the failing step, logic nodes sat at -22 V to +50 V, an OTA load node at 940 V and VDD at 25 V.
   ngspice applies no voltage limiting to OSDI devices, and after a failed Newton step it retries
   from the diverged iterate rather than from the last accepted point, so one bad iteration at a
   large step was never recovered. It starts where a node with little capacitance is driven hard
   across a threshold within one step: the P1 request behind a slow delay node, the cross-coupled
   non-overlap gates, the NAND stack inside a set-reset latch, weakly held latch nodes, the
   comparator's floating outputs while its tail was cut, and every gate in weak inversion during the
   supply ramp. The clock path is now a delay line and plain gates with no loop, every latch node is
   driven in every phase, the comparator's nodes are pulled high in reset, and the benches ramp the
   supply in 50 ns. The whole-modulator benches keep Gear integration, reltol = 1e-4 and a 2 ns step
   ceiling: with reltol = 1e-3, with a 10 ns ceiling, or with 5 fF or 20 fF on every node
   (``cshunt``), runs at every corner still stopped within 1 to 43 cycles.

Conversions at slow stopped at the P1 and DRV edges
   In a clean-clone CI run, the ``mod`` run at slow stopped with "timestep too small" at 58.02 us,
   and three of the six trim conversions at slow with mismatch stopped too (sample 1 in its offset
   run at 13.29 us, samples 2 and 3 in their trimmed runs at 8.41 us and 45.71 us), while every
   conversion at typ and fast finished. Three stops came 5 to 6 ns after a CLK rising edge, as P1
   rose, and two 11 ns after a CLK falling edge, as DRV fell. Both are edges of the DAC's master
   clock, which was nor(P1, DRV). A copy of the sample 2 deck that saved every node over the last
   160 ns showed DRV half way down, with its loads (DRV_N, MCLK and the DAC's mux) just starting to
   move. No driven node was beyond a rail, but several floating ones were. The held storage pairs of
   res1 sat 0.125 V below VSS in common mode, because each window's NMOS gate falls after its PMOS
   gate has risen and pushes the last of its charge onto the isolated pair, and they fell another
   0.1 V as the next window's PMOS gate fell. Stack nodes in the clock generator's gates (``p1_a``,
   ``w0_b``, ``sa_a``, ``dad_a``) floated at -0.17 to -0.19 V.

   Two hazards were removed. The master closed on the P1 rise, the same instant at which the
   comparator resolves, and a weak keeper fought its input switch each time it opened. It now closes
   on the CLK rise, about 5 ns earlier, on the late P2 clock, and its loop is closed through a
   switch while MCLK is low, as in the slave. In the first version of this change MCLK was nor(CLK,
   DRV) and opened the master 60 ps after DRV fell, so the slave's node took a 0.13 V step as the
   master flipped, and the phases bench failed 5 of its 335 checks at fast. MCLK is now nor(CLK,
   drv_b), with drv_b two gates behind DRV, and every check passes at typ, slow and fast. The
   floating nodes get a DC path through ``rshunt`` = 1 TOhm on every node: copies of all three trim
   decks with it ran past their stops, and the same copies without it stopped at the same instants.
   A held pair of 7 pF then has a time constant of 7 s, so it loses 6e-8 of its charge per cycle,
   and no node leaks more than 1.3 pA. The shunt alone did not suffice, as ``mod`` at slow with it
   and the new excitation drivers still stopped at 68.36 us, on a P1 edge. Raising the transient
   iteration limit (``itl4`` = 100) did not move the sample 2 stop.

   With these changes and the 2 ns ceiling, the next clean-clone CI run finished ``mod`` at typ and
   fast, ``mod_span``, and the three offset runs and two of the three trimmed runs of the trim bench
   at slow. ``mod`` at slow stopped again at 96.49 us, 5 ns after a CLK rising edge, and the third
   trimmed run at slow at 120.32 us. Copies of the ``mod`` deck with a 1 ns ceiling, and with reltol
   = 5e-5 at 2 ns, both finished all 310 cycles, at about 9 % and 18 % more CPU time (error 0.10 fF
   with 1 ns). The conversions then ran with a 1 ns ceiling, until the change of the next entry.

CI ran past its 120 minutes
   The CI run of the commit with the 1 ns ceiling did not end within its 120 minutes: the macro
   configuration ended, and the run was stopped inside the OTA's configuration, with the res1 and
   trim configurations not yet started. The trim bench converts twice in a row for each of its nine
   samples (182 and 310 cycles, 48 to 74 minutes at 5.6 to 9.4 CPU seconds a cycle in the clean-clone run
   of commit b9211ca), and nine such chains on eight cores put two of them end to end: in that run the
   four conversions of ``mod`` and ``mod_span`` and four trim samples started first, the next four
   samples started as ``mod`` ended, and the ninth (fast, sample 3) only at 69 minutes, ending the
   benches at 118. Two changes. The signoff configurations now run at once (``make -j``, each printed
   when it ends), so the drawn blocks' configurations use the cores that the last wave leaves free.
   The uniform 1 ns ceiling gave way to short steps only across the clock cascades: two step-guide
   sources that drive only their own resistors put simulator breakpoints 3, 2 and 1 ns before each
   CLK edge and every 1 ns over the 16 ns after it, and the step may grow to 10 ns between them. In
   full 310-cycle copies of the ``mod`` decks of that clean-clone run (eight copies at once on 8
   cores) this cost 7.5, 8.1 and 7.1 CPU seconds a cycle at typ, slow and fast, 4 to 7 % less than
   the 2 ns ceiling of that run and about 13 % less than the 1 ns ceiling (2 ns plus the 9 % measured
   before), with errors of 0.18, 0.11 and 0.75 fF and plate excursions of 175, 197 and 172
   mV. The 182-cycle offset run of slow sample 1 finished in 1518 s (1549 s with the 2 ns ceiling).
   The replica DAC unit, which the bench charges with a 1 ns step in the first 100 ns, reads 250.31
   fF at typ against 251.41 fF with the 2 ns ceiling. Its step lies before the clock starts, where the
   step may now grow to 10 ns, and the cause was not traced further. The estimate moves with it, by
   0.44 % or 1.1 fF at 250 fF.

   Settings that did not hold, each on copies of the same decks: a 10 ns ceiling alone stopped at
   typ at the CLK rising edge of cycle 29; breakpoints only after the edges stopped at fast at the
   CLK falling edge of cycle 197, and with reltol = 3e-4 or 1e-3 at typ in cycle 15; with the
   breakpoints before and after, reltol = 1e-3 stopped at typ in cycle 30, while reltol = 3e-4
   finished a 60-cycle copy at typ (397 s against 480 s at 1e-4 with breakpoints only after the
   edges) and was not run at slow or fast; with the 1 ns ceiling, trtol = 20 stopped at slow within
   3 cycles of the reset's end and trtol = 10 at slow at cycle 197. Every stop came as a clock edge
   began or about 5 ns after a rising edge, as the delay line's ``ckd`` switched. With ``gmin`` =
   1e-10 or 1e-9 or ``itl4`` = 40 the trtol = 20 copy stopped at the same instant, and with
   trapezoidal integration or without ``rshunt`` one cycle later.
   These are the Newton divergences of the entry above, on steps that the looser settings made longer.
   The transient's cost itself, 487 MOS and 7 to 8 CPU seconds a cycle against 350 and 1.0, is still
   open: the breakpoints leave about 500 time points a cycle inside the clock cascades.

Summing nodes 0.22 V below VSS at slow
   The worst excursion in ``mod`` at slow was res1's GP at -0.222 V, with SUMP itself at -0.214 V, a
   few ns into P2. It grew with the input (-0.204 V at typ in ``mod_span``, x = -350 fF, against
   -0.175 V in ``mod``), so it came from the bridge. The excitation drivers' 16 um PMOS and 6 um
   NMOS delivered x·VREF into the summing nodes in about 6 ns with a 40 uA peak, faster than the
   first OTA can follow. Output devices of 1 um and 0.3 um by 0.2 um stretch the edge to 16 to 19 ns
   and halve the peak current, and EXCP settles to 1 mV within 45 to 56 ns of its edge (``phases``).
   In 86-cycle runs (``--at window=32``) the worst excursion fell from 207 mV to 167 mV at slow and
   from 207 mV to 175 mV at typ in ``mod_span``, with the same bit streams. These runs were made
   before the change of the DAC register above.

Decision latch flipped with no comparator event
   With reltol = 1e-3 a large time step landed in the other state of the comparator's SR latch as the
   decision register opened onto it, so the DAC fed back the wrong sign and res2 ran away. The benches
   keep reltol = 1e-4 with Gear integration.

DAC plate node went to -0.44 V
   The summing-side plate of each DAC capacitor was reset on P1 only, so it floated in the gaps while the
   drive plate moved at the P1 rising edge. It now sits on VSS whenever P2 is off.

Conversions stopped at a CLK edge once the step guides were removed
   With reltol = 1e-3, or with 1e-4 and no breakpoints around the edges, the previous netlist stopped
   at the same CLK rising edge (cycle 26) in every run. The diagnostic PSP build showed clkgen's MCLK
   node, a NOR with a 0.3 um pull-down driving the DAC's and the excitation latch's transmission
   gates, thrown to -2.3 V in the first Newton iterate, and the gates it drives after it. Before that,
   the ramp had stopped at 30 ns in the trim's sign mux. clkgen, dac, comp, trim and exc were rebuilt
   so that no iterate leaves the rails there (entries below), and the conversions now run with a
   10 ns ceiling and no step-guide sources.

Conversions at reltol = 1e-3 stopped at random, and later moved the estimate
   With the rebuilt blocks, ``edges`` finished 176 cycles at reltol = 1e-3 at every corner (before the
   comparator's latch stack nodes got 3 fF, see below), and a
   81-cycle ``rails`` run at typ and the 20-cycle cost runs at every corner finished too, at 230 to
   345 points a cycle. In the first full run at that tolerance, 7 of 13 conversions stopped. Five
   stopped 2 to 3 ns after a CLK rising edge and two 80 to 95 ns after the falling edge, where the
   first OTA's boosters come out of saturation at the end of slewing (GN from 0.02 V to 0.34 V). Every
   accepted point stayed within the rails, and the diagnostic PSP build, whose numerics differ
   slightly, ran the same deck past the stop. The whole-macro runs keep reltol = 1e-4, where every
   conversion of CI finished.
   With the 20 fF edge-rate capacitors, CI's eight whole-macro conversions all finished at 1e-3 on a
   scratch copy, but their estimates moved from CI's by +2.2 to +3.4 fF at +250 fF and by -3.8 fF at
   -350 fF, about 1 % of gain. The netlist is the same, so the shift comes from the looser tolerance,
   and the fix is to keep reltol = 1e-4 in every conversion (README, Simulation cost).

A 20 ns ceiling stopped ``mod`` at slow
   Run again by ``make ceilings`` with a 20 ns ceiling in place of 10 ns, ``mod`` at slow stopped at a
   CLK rising edge at 41.0 us, cycle 101. At 5 ns all four conversions of CI finished, and at 20 ns the
   other three did. The netlist with the bias block's new start-up capacitor stopped at the same
   instant. A copy that saved every node over the last cycle shows the steps growing to 15 ns through
   the quiet end of P1 and a last step of 1.26 ns onto the CLK edge, over which no node moved by
   more than a millivolt. Every node was within 116 mV of the rails. The step after that edge then
   failed at every size down to 2.5e-20 s. In the diagnostic PSP build, converged steps at other CLK
   edges had first iterates with clkgen's clk_n at -3.7 V and p1_s at -2.5 V. The Newton update of a
   node that a device has just started to pull is about its current times the step over its
   capacitance, so a node of a few fF pulled by 100 uA over a 1 ns step is moved by volts. What makes
   this one step fail has not been traced further. With the edge-rate capacitors of clkgen, dac and
   comp (below), all four conversions of CI finished at 20 ns and at 5 ns, ``mod`` at slow included.

Supply ramp stopped at slow with every accepted point inside the rails
   At slow the 20-cycle cost run stopped at 19.7 ns, with VDD at 0.43 V. A copy saved at 0.01 ns
   steps kept every node within the rails, but the simulator had tried one 8 ns step across the
   point where the comparator, the DAC register and clkgen's latches resolve, and its iterates ran
   to kilovolts. The bench's supply ramps are now written in 1 ns segments, whose corners keep the
   steps short for the first 50 ns only, and all three corners ran through.

``edges`` stopped in about one run in three
   The ``edges`` run at typ stopped at 34.77 us, 4 ns after a CLK rising edge, as ckd_n fell behind
   the slow ramp of clk_d2. The last accepted steps had grown to 0.45 ns, and every accepted point
   was within 55 mV of the rails. The stop was not tied to one edge. Copies of the bench that differ
   only in the step ceiling (7 to 13 ns) stopped in 5 of 17 runs over the three corners and the four
   crossings (typ 1 of 7, slow 2 of 3, fast 0 of 3, crossings 2 of 4), a few ns after a CLK rising
   edge, at the release of reset and once during the supply ramp. Loading ckd_n alone with 30 fF
   still stopped in 4 of 13, 5 fF instead of 2 fF on clkgen's inner nodes in 1 of 3, and a faster second delay stage in
   1 of 3 with wrong decisions in another. Saved at every point, the logic nodes of clkgen, dac and
   comp moved at up to 12 V/ns, so one Newton iterate over a 0.5 ns step could move such a node by
   volts, and the kit's PSP 103 has no voltage limiting.

   Fourteen internal logic nodes of clkgen, the register clocks (DRV, MCLK and their complements),
   the master of the DAC register (dec_n, m, m_n, m_b) and the comparator's buffers and decision
   latch (set, clr, dec_n, DEC) now carry a 20 fF MIM capacitor each, 26 in all, which kept every
   edge of the three blocks below 6 V/ns in a saved run at typ. The DAC slave's own nodes are left bare, since BS must
   follow DRV within 8 ns of P1 (with them, ``phases`` found BS wrong in 5 cycles at typ and 10 at
   fast). Without the register clocks the same capacitors still stopped at ``ss_passive_bcs`` in 3
   of 3 runs. With them, ``edges`` finished every run: the three corners at ceilings of 8, 9, 11 and
   12 ns, the four crossings at 10 ns, ``ss_passive_bcs`` at 8, 9 and 11 ns as well and
   ``fast_hot_low`` at 12 ns, and CI's runs at 10 ns.

   Over three cycles of a 20-cycle run at reltol = 1e-4 on the netlist before these capacitors, the
   node whose third difference bounds each step was a logic node of clkgen, the DAC register or the
   comparator at about three quarters of the points (``p1_s``, ``ckd``, ``clk_n``, ``drv_n``, the
   comparator's ``clr``, ``da`` and others, 8 to 20 points a cycle each).

Comparator latch stack node above VDD
   In the first ``rails`` run at reltol = 1e-3 the inner node of a PMOS stack of the comparator's
   set-reset latch reached 0.21 V above VDD, kicked by the gate of the device next to the output.
   The node carries 3 fF, which holds it within the rails.

Clock generator
---------------

DAC plates 0.46 V below VSS at the P2 edge
   The drive plates moved at the P2 rising edge while the summing-side switches changed state, through
   strong drivers. The decision level now changes on the late P2 edge and the reset level on the late
   P1 edge, both held through the gaps, and the plate drivers are small, so a 4 ns plate edge keeps
   the charge current through the 1 um summing-side switch low.

D1 plates late at ``slow_hot`` (open)
   At the ``slow_hot`` crossing (ss, 1.08 V, 85 C) the D1 plates rise to 90 % of VREF 39 to 40 ns
   after DRV, later than the 40 ns after the phase edge that ``phases`` allows, and 14 plate checks
   fail. D1 carries two 250 fF units on the same drivers as D2's one unit, and the PMOS pull-up is
   the weaker side when hot. A copy with 0.8 um pull-ups met ``phases`` there, and its whole
   ``signoff run`` met every row that CI meets, but ``plate_excursion`` at slow rose from 163.6 mV
   to 195.1 mV against 200 mV. With 0.7 um it was 194.4 mV, so neither is the netlist (open,
   ``doc/crossings.rst``).

Excitation moved while the summing nodes floated
   The counter moved EXL in the gap between P1 and P2, when every window is open, so the bridge and
   the trim plates pushed their charge onto floating summing nodes. EXL is now a latch of the counter
   that follows it on the late P2 edge, when the windows hold the summing nodes.

Plates moved in the gap once the master opened
   In the first rework the DAC's master opened at the P1 fall while its slave was still open until the
   late P2 edge, so the new decision ran through both and moved the plates in the gap. The master now
   opens only once DRV has fallen (MCLK = nor(P1, DRV)).

Master latch stuck at 0.42 V
   Two 0.3 um transmission gates in series could not pull the master node past a 0.15 um by 0.5 um
   keeper. The master now has a single gate on its own clock, and the latch loops are closed through
   switches rather than weak keepers.

CPH1 pin left open
   The inverted counter bit that also drives CPH1 was given its own node name, so the pin had no
   driver and the phases bench read a constant CPH. The node is now CPH1 itself.

Counter input shorted to the delay line
   The delay line's tap and the counter's bit-1 input were both named d1, so the counter read the
   delayed clock and stopped in state 1. The taps are now named ckd and DRV.

Comparator resolved balanced inputs in reset
   In reset both of res2's outputs sit at VCM, and the StrongARM resolved an exactly balanced input
   every cycle. Its tail is now cut by RST_N, and its internal nodes are pulled high in reset, so that
   none of them floats.

Non-overlap delay node kicked past the rails
   A long-channel inverter with only gate load set the gap, and the Miller charge of the NOR gate it
   drives kicked the node 0.6 V beyond the rails. A 20 fF capacitor on the node with a 2 um channel now
   sets the gap (2.2 to 3.8 ns over the corners in the ``phases`` bench).

Windows closed before P1 had fallen
   A NAND of P1_N closed the windows slightly early. The gap flag is now P1 or P2 or CLK, and the
   counter is clocked from it through two inverters, so the counter moves only after the windows close.

Comparator held its last decision
   A NAND latch straight on the StrongARM outputs loaded them unequally depending on the held decision,
   so 1 mV could not flip it. Inverter buffers and a NOR latch fixed it, and 10 uV now resolves.

Plate glitches at the P1 edge
   DRV and the new register value arrived 0.4 ns apart and gave 0.2 V glitches on the DAC plates. The
   register now runs on DRV and the plate multiplexer takes the DRV-high value from the held master.

Dynamic DAC master drooped
   The master node lost 0.245 V over P1 at fast and 85 C. It has a weak static keeper now.

Delay lines of resistors stopped the ``edges`` bench
   With rppd and MIM delays, ``edges`` stopped at cycle 34 at typ. The step grew to about 1 ns over
   the quiet RC ramp, and the P1 cascade behind it (ckd, P1_N, P1, SA, SB, the comparator) switched
   within one step, so p1_s and P1 went beyond the rails in the iterates. Each delay is now two slow
   inverter stages into MIM capacitors, which switch back to back from the CLK edge, so the step is
   still short when the fast gates behind them switch.

Wide stacks on tiny inner nodes at fast
   ``edges`` stopped at fast just after CLK fell. The gap NOR and the NAND stacks used 2 um devices on
   inner nodes of about 1 fF, and the gap flag, the parity and SB ran away in the iterates. The stacks
   are sized 0.5 to 1 um for their 10 to 25 fF loads, and inner nodes carry 2 fF.

P1 edge too sharp for the step left by the slow ramp
   With longer gap stages, ``edges`` stopped at slow cycle 143 and typ cycle 57 just after CLK rose,
   with a 2 um comparator tail and a 3/6 um P1 driver. The P1 and P2 drivers were halved, the NAND
   stacks are 0.6 um, the tail is 1 um and the comparator's nodes carry 2 to 3 fF.

Ratioed set-reset latch ran away at P1
   A ratioed set-reset latch in the comparator, tried to save devices, put dec_n, set and DEC among
   the first nodes to leave the rails at P1. The NOR latch is back.

Window held into P2
   With the switch gates as loads, W1 stayed high into P2 at the state 1 to 2 step, where the parity
   and q1 change together, because the gap was 1.5 ns and a deselected window discharged through a
   0.3 um pull-down. The gap is now 2.8 ns at typ and the pull-downs are 0.5 um.

OTA and bias
------------

Wide single fingers collapsed the current
   PSP fingers wider than about 15 um are outside the model's range and gave collapsed currents.
   Fingers stay at 10 um or less.

OTA gain near 51 dB at fast
   With the inputs at VSS, the input PMOS has only about 0.2 V across it, and this kit's NMOS has a high
   output conductance at low drain voltage. A double NMOS cascode starved the inputs, and a regulated
   (boosted) cascode brought the gain to 63.7 dB.

Bench resistor hid a gain loss
   A 1 GOhm resistor on the summing node plus gate leakage lifted the inputs by 0.23 V at fast, which
   gave headroom that the resonator does not have. The bench now uses 10 MOhm.

Static CMFB error of 1 to 4 mV
   Mirror drain voltages did not match, and the refresh switches dumped charge on the switched
   capacitor. A replica cascode chain, minimum switches, 1 pF and 0.5 pF capacitors and a transmission
   gate on the VCM refresh fixed both.

Operating point of the OTA benches failed
   The CMFB node has no DC path, so gmin and source stepping failed and ngspice fell back to a transient
   operating point that ignored .ic. The benches now start from zero (uic) with a supply ramp and a reset
   of the summing nodes, and the small-signal runs hold the CMFB node at the level found by a transient.

Bias current spread
   Drain-induced barrier lowering in the mirror gave -22 / +29 % over the corners. Cascodes and an rsil
   resistor brought it to -17 / +22 %.

Start-up device half on
   The start-up pull-down was too weak and left the injector partly on. A 40 um long inverter load and a
   4 um by 0.5 um pull-down fixed it.

Start-up node pulled below VSS by the supply ramp
   In ``rails`` the bias block's start-up node X went 238 mV below VSS at slow and 175 mV at typ,
   between 18 ns and 50 ns of the supply ramp, with NA still at zero. X is the drain of MS1, the weak
   always-on pull-up, whose 0.15 um by 40 um gate holds about 50 fF. As the supply rose, MS1's
   channel formed and drew its drain share of that charge out of X, which had only MS3's gate and
   its wiring to give. With 20 fF more on X it still reached 222 mV. A 6 um by 6 um cap_cmim from X to
   VDD now lifts X with the ramp instead, so MS3 starts the mirror during the ramp (NA rises at about
   70 ns at slow rather than 200 ns), and MS2 discharges X once the core runs. X stays within the
   rails at every corner, and ``rails`` gives 144.9, 182.8 and 149.7 mV at typ, slow and fast. The
   ``bias`` bench's start-up after a 10 us ramp is unchanged.

White noise of 14.3 nV/rtHz, two thirds of it from the sinks and loads
   The first cut ran its sinks at 100 uA with W/L 40, which left them near weak inversion (0.33 V of
   gate voltage, gm/I of 13.5) with 1.9 times the pair's gm, and the loads at 50 uA added about as
   much as the pair. The pair now takes 85 uA a side from a 170 uA tail, the loads 35 uA, and the
   sinks run at W/L 18 with about 0.2 V of overdrive (gm/I of 9 at typ, 7 at fast). That fits because
   a 2u/1u booster holds the folding nodes at 0.30 V (fast) to 0.40 V (slow), 35 to 55 mV clear of
   the saturation voltages of the pair and the sinks at fast. The white input noise at 10 MHz fell to
   8.4 nV/rtHz at typ and 9.3 nV/rtHz at fast, with the pair carrying about half of the power
   (ota bench, .noise estimate).

Booster loads as loud as the input pair
   A first resizing put the folding nodes at 0.36 V at fast, which left the input pair 21 mV into
   triode. Its output conductance (117 uS) then sat on the folding node, and the booster load's noise
   current reached the output with a gain of about G_fold/gm_b = 3, as much as the pair's own noise
   at every frequency. Lowering the folding nodes by 60 mV fixed it.

Common-mode refresh 17 mV off the sinks' gate voltage
   MB0 and MB2 were single 2 um fingers against 5.5 um fingers in the sinks, and the narrow-width
   shift of the threshold moved the gate voltage the sinks need 17 mV below VBN, which the SC CMFB
   turns into the same output common-mode error. MB0, MB2 and the sinks now share one 3 um finger,
   and CMC sits within 0.2 mV of VBN.

Replica cascode in triode at slow
   With the folding nodes at 0.40 V at slow, the 46 um R2 left VCP at 0.37 V, below F2, so MB3 could
   not hold F2 at the folding-node voltage and the refresh level moved. R2 is now 34 um and MB3 is a
   wide 0.5 um device, which keeps F2 within 1 mV of the folding nodes. The loads keep about 30 mV
   above their saturation voltage at slow and fast.

Loop crossover at 23 MHz
   Doubling the pair's gm doubled the loop crossover, and the OTA noise term grows with it. Two
   mirrored 1.6 pF capacitors between the outputs bring it to 10.5 to 11.8 MHz. A capacitor between the
   outputs loads the differential mode only, so the CMFB loop does not slow down.

Settling tail from the CMFB switched capacitors
   The first cut left 0.27 mV of the 0.4 V step at the end of P2 at slow. Slewing was over after
   15 ns, and the tail was a slow wave of about 0.5 mV over the rest of P2. The 0.5 pF switched
   capacitors of the CMFB reach the outputs through minimum transmission gates, whose resistance at
   slow makes a pole-zero doublet between 2 and 10 MHz worth 7 % of the load. The open-loop gain times
   frequency rose by 6.4 % from 1 to 10 MHz (ota bench at slow), stayed flat with ten times wider
   switches or without the capacitors, and the tail vanished from a copy of the settle bench with the
   wider switches. Ideal VBP and VCP did not change the tail, so neither the bias nor the booster
   caused it. The compensation capacitors now cut the doublet's share to about 3 %. Three times wider
   switches were tried and dropped, because the value at the end of P2 then stood 0.4 mV off the
   value at the end of P1. The new OTA settles in 152 ns at slow, most of it slewing at 35 uA
   a side into the larger load.
   The share gates were made four times wider later, once the settle bench read each P2 against the
   value where y1 comes to rest (see "Window gates cut the margin and the settling at slow").

Ringing after slewing at slow
   The remaining ring after slewing (about 40 mV of overshoot at slow) comes from the storage pair's
   output-side transmission gates in res1. Their resistance and the storage capacitor put a pole near
   the loop crossover at slow. A copy of the settle bench with four times wider switches in res1 did
   not ring. res1 kept its gates until the margin was measured on the loop in the macro (see "Window
   gates cut the margin and the settling at slow").

Start-up edge stopped the settle bench
   With 33.5 um compensation capacitors, the settle bench stopped at typ with "timestep too small,
   trouble with node vdd" at the CLK edge at 2.34 us, during reset. 33 um and 47 um ran through, as
   did the design without them. This is the time-step failure described above, and it may return with
   any change.

Settling at fast misses by a step between the phases (open)
   At fast, the output settles within 90 ns, but its value at the end of the next P1 differs from the
   value at the end of P2 by 0.36 mV, more than 0.05 % of the step (0.23 mV). The first-cut OTA shows
   the same step (0.41 mV), so it comes from the phase change in the resonator, not from the OTA. The
   settling row is held at slow only, where the step is below 0.1 mV.

Noise estimate 0.15 dB short at fast (open)
   At fast and 85 C the estimate is 78.25 dB against 78.4 dB. Thermal noise of the switched
   capacitors alone is -82.9 dBc, the released pair -84.3 dBc and the OTA -87.2 dBc. Note that the
   budget's own exact terms at 85 C (2.2 pF, C_L = 3 pF, 9.5 nV/rtHz, 12 MHz) add up to 78.2 dB, so
   the row needs a smaller load at the release or less switched capacitance, which lie outside the
   OTA. Three attempts are recorded. The first reworked OTA gave 9.27 nV/rtHz and 78.11 dB. The
   second (a 160u/0.25u pair, 10 uA boosters, 130 uA tail, 100 uA sinks) gives 8.49 nV/rtHz and
   78.25 dB. The third tried pair sizes from 128u to 240u, current moved from the loads to the tail
   and more compensation: the best variant that still settles at slow gives 78.27 dB, and variants up
   to 78.34 dB slewed through the end of P2 at slow. At a fixed output load the OTA term does not
   move with gm, because the noise falls as 1/gm while f_c rises with it, and the sinks and loads
   (about 40 % of the noise power) cannot get more overdrive with the inputs at VSS. A recycling
   folded cascode worked out by hand gives 1.5 times the gm but needs 1.5 times the capacitance to
   hold f_c, which costs as much in the released-pair term.

Output common mode 24 mV low after the tail was cut
   The switched-capacitor CMFB refreshes to the level that the sinks' unit ratio implies, so cutting
   the tail without recounting the sinks left the outputs 24 mV below VCM. The sinks now carry exactly
   the pair and load currents in whole 10 uA units.

CMFB error grew when the boosters were doubled
   Doubling the boosters to 4u while their replica stayed at 2u raised the CMFB error at fast from
   0.55 % to 0.92 %, because single NMOS fingers of different widths do not scale in proportion. The
   replica now copies the booster exactly.

Output slewed through P2 with less load current
   With 20 uA in the PMOS loads, to cut their noise, the output slewed through the whole of P2 at
   slow, since the CMFB holds the pull-down side to twice the load current. The loads keep 35 uA.

Trim array and measurement
--------------------------

Trim plates kicked the summing nodes
   The trim's plates moved in under 1 ns while the bridge's charge arrives over about 15 ns. With the
   baseline trimmed to zero, the trim's charge reached the summing nodes before the first OTA could
   answer, and res1's DAC plate went to -227 mV and SUMP to -197 mV at typ. The drivers of bits 3 to 5
   are now long-channel, so their plates move at the bridge's pace, and the same run gives -148 mV and
   -121 mV. Bits 0 to 2 keep short drivers, because a long gate kicks a plate of a few fF too hard.

Trim drivers ran away during the supply ramp
   At reltol = 1e-3 the first iterates beyond the rails, at 22 ns into the ramp, were in the old
   trim's bit-0 plate drivers, with plates at 5.4 V. They sat behind sign-mux stacks whose inner
   nodes had no wire load, and behind 4 um PMOS with wells on VREF. The array now drives each plate
   with one NAND of its bit and the phase, from VREF with VDD wells, and every net carries a wire load.
   No trim or exc device is then the first to leave the rails.

Long footers on the trim pins kicked their inner node
   A first cut with footers up to 20 um long put the footer's inner node 0.57 V above VDD during the
   ramp, through the footer's gate capacitance onto a node of about 2 fF. The footers are minimum
   length, and the slow devices sit at the plates, whose capacitance swamps the gate coupling.

Excitation gate nets thrown in the iterates
   The 1 um and 2 um fast devices of exc's gate drivers threw their 1 to 2 fF gate nets more than 2 V
   beyond the rails in the Newton iterates at each EXL edge. With 0.3 um and 0.6 um devices and 3 fF
   of wire on each gate net no iterate leaves the rails, and the excitation edges are unchanged.

Charge sum of the trim bench was wrong
   Summing saved source currents missed up to 2 fF on the fast plate edges. Each holding source now
   feeds a current-controlled source into a 1 pF bench capacitor, so the simulator integrates the charge.

Empty table read as a missing code
   Tcl splits an empty file into no lines. Both readers check for an empty file first.

Drawn core
----------

The entries down to "res1 settling on the extracted core" were met while drawing an earlier trim,
res1 and ota by script and simulating their extracted netlists. The later ones were met on the
drawn core of this release.

Trim step grew after extraction
   With the first unit pattern the largest step at slow was 7.64 fF against 6.77 fF on the
   schematic, at the major carry. Extraction adds about 0.25 fF to each unit through the coupling
   of its plate to the band above it, and that share differed from bit to bit by up to 20 %. Units
   beside the ring couple about 0.1 fF less, and the first pattern put every bit-2 unit there. A
   spare slot shorted to its band also coupled about 0.4 fF into each neighbour. The spare slots now
   keep only their plate, tied to VSS, and the edge columns are shared by bits 5, 4 and 3. The
   largest step at slow is 6.95 fF.

DAC sides of res1 differed by 1 %
   The Metal3 lines that collect the capacitor plates were ordered by first use, so the D1P line ran
   beside the GN line and coupled 7 fF into the other side's summing plate. The spread of the four
   DAC-to-storage ratios was 1.1 to 1.4 %. The summing-side lines and the drive lines are now
   grouped apart with VSS between them, and the spread is 0.1 to 0.5 %.

Metal5 ring too close to the storage plates
   The Metal5 plate under the dummy ring of res1 was drawn 0.6 um too far inwards and came within
   0.2 um of the capacitor plates (M5.b, and M5.f for plates over 5 um wide). It now ends where the
   dummies' own plates end, 0.8 um from the capacitors.

Floating gates on the 0.15 um switches
   The kit's NMOS PCell ends the gate of a 0.15 um device 0.105 um below its dog-bone active instead
   of 0.18 um, so the gate bar below the fingers missed it and LVS found two floating gates in the
   OTA. The bar now always reaches the fingers.

Metal1 area on the smallest devices
   The Via1 landing on a 0.3 um strip covered only 0.086 um² (M1.d asks 0.09). The landings are now
   0.34 um tall.

CMFB error of the extracted OTA
   With tracks and trunks in order of first use, P2 ran beside CMC and coupled 10.5 fF into it, and
   the static output common-mode error of the ``cmfb`` bench rose from 0.05 % to 4.7 % of the kick at
   typ (6.8 % at slow). The OTA now gives its tracks, trunks and capacitor lines explicit orders that
   keep CMC, Y, RP and RN between quiet nets and set the phases apart with empty tracks. The error is
   0.33 % at typ, 0.40 % at slow and 0.70 % at fast, against 1 %.

res1 settling on the first drawn OTA
   At slow, the ``settle`` bench leaves res1 0.23 mV from its settled value at the end of P2,
   against the 0.2 mV (0.05 %) that the row allows, while the schematic OTA leaves 0.14 mV. The
   output keeps creeping by about 1 mV over 100 ns through P2 and the following P1. With all wiring
   capacitance of the extracted OTA removed from the netlist it settles in 156.5 ns. It also settles
   with only the capacitance between signal nets removed (that to the rails kept), or with only the
   capacitance on OUTP, OUTN, INP and INN removed. Removing the wiring of any one other group
   (folding nodes, booster gates, bias nodes, CMFB nodes, or everything to the rails) does not help.
   Symmetric track orders brought the residue from 1.25 mV to 0.23 mV. The reworked OTA has since
   replaced that one (see below).

res1 ratio bench read the pairs short
   The first version of ``res1_ratio`` gave each output step 34 ns and reconnected pair 2 at another
   output level than the one it was released at. The output-side switches take about 15 ns a time
   constant with 7 pF at typ, and more at slow, so pair 2 read 3.7 to 6.5 pF instead of 7 pF. Each
   step now has 500 ns, and a pair is switched only while the outputs sit at VCM. The meters are read
   from a uniform grid, because meas results came out in steps of 0.01 once the leakage at fast and
   85 C had taken the meters near 1500.

Conversions on the extracted core ran out of time
   With the layout keys in ``signoff/ardiq.toml``, the ``mod_span`` run at typ had not finished after
   its 50 minutes. Over 40 cycles the extracted trim, res1 and ota, with about 1,500 wiring
   capacitors, cost 9.9 CPU seconds a cycle against 5.7 on the schematics, so a 310-cycle run needs
   about 55 minutes. The macro configuration therefore simulates the OTA schematic and only the
   extracted trim and res1, at about 6 CPU seconds a cycle, and ``signoff/ota.toml`` judges the drawn
   OTA on its own. The device count and the step settings stay open, as for the schematic.

Latch-up distance in the reworked tail
   The reworked tail devices (340 um in 34 fingers) are 47 um long, so the middle of the current
   source lay 24 um from the taps at its ends, and LU.a (at most 20 um from p+ active to a well tie)
   failed. A device in an n-well that is wider than 36 um now gets one more tap above its middle
   finger, which adds 1.7 um to the height of its row.

CMFB error of the reworked OTA
   Drawn with the first OTA's orders, the extracted OTA gave a ``cmfb`` error of 0.39 % at typ,
   0.50 % at slow and 0.95 % at fast, against 0.13, 0.17 and 0.56 % on the schematic. Copies of the
   fast run with single wiring capacitors removed from the extracted netlist traced 0.33 % of it to
   0.45 fF from P2 onto CMC, most of it where MY2's gate stub runs beside its CMC strip. MY2 now has
   Y on that strip. P2 then couples 0.62 fF into Y instead, which moves the offset the other way, and
   the error fell to 0.25 % at typ, 0.22 % at slow and 0.19 % at fast. With the orders of the next
   entry it is 0.29 %, 0.25 % and 0.14 %. Note that the offset now rests on a coupling of well under
   1 fF, which any change near MY2 can move.

Cross-side coupling on the longer capacitor lines
   The compensation pair makes the capacitor lines about 230 um long. In the first OTA's order CMC
   lay one track from RN and took 10 fF from it against 0.1 fF from RP, and in the cascode and load
   rows GP lay one track from OUTN and took 5 fF from the other side's output. Neither moved a row, but
   both broke the symmetry of the two sides. The lines now put RP, Y and RN between the outputs, each
   beside its own side, with CMC beside VSS alone, and GP and GN sit between quiet nets in both rows.

res1 settling on the extracted core
   With the reworked OTA drawn, the ``settle`` bench at slow leaves res1 0.69 mV from its settled
   value at the end of P2, against the 0.2 mV that the row allows. Runs with single blocks taken
   from the extracted netlists or the schematics place the step in res1. The runs with none and with
   all three blocks extracted are ``signoff sim`` runs, the others are copies of its deck.

   .. list-table::
      :header-rows: 1

      * - Extracted blocks
        - Settling at slow
      * - none
        - 141.8 ns
      * - ota
        - 143.1 ns
      * - ota, trim
        - 143.8 ns
      * - ota, res1
        - not reached, 0.68 mV left
      * - trim, res1
        - not reached, 0.62 mV left
      * - ota, trim, res1
        - not reached, 0.69 mV left
      * - res1
        - stopped with "timestep too small" at 1.57 us

   The drawn OTA adds at most 0.07 mV, so the step lay in res1. Its Metal3 tracks and Metal4 trunks
   followed the order of first use, which put the W0 track beside SUMP (2.4 fF, against 0.3 fF from
   W0 to SUMN), B1P beside SUMN (3.5 fF) and OUTP one track from SUMN (2.1 fF). Each window edge
   therefore put a different charge on the two summing nodes. The tracks, trunks and lines under the
   arrays now mirror about the summing nodes, with the windows, phases and drive lines several tracks
   away. Every coupling from a window, phase or reset line to SUMP is now within 0.01 fF of the same
   coupling to SUMN, and the largest is 0.77 fF (P2). The ``settle`` bench at slow, with trim and res1
   extracted, settles in 144.2 ns (``signoff sim signoff/ardiq.toml settle --corner slow``), and the
   spread of DAC1 over storage fell from 0.57 % to 0.41 % at fast.

Extracted trim plates did not settle
   On the drawn array the plates carried far more wiring than the schematic's estimates of 3 to 20 fF.
   dp3 had 146 fF against its 48 fF of units and dp5 had 189 fF, most of it between neighbouring plate
   lines. The trunks and row tracks followed the order of first use, so each plate line ran beside the
   next bit's, and the Metal3 plate lines under the unit rows lay 0.5 um apart (42 fF from dp3 to
   dp4). With the schematic's drivers an enabled dp3 took over 70 ns to reach 94 % at typ, and about
   70 of the 127 codes of ``trim_array`` still drew more than 1 nA at 160 ns.

   Each bit's pin line was then run between its two plate lines (its footer line since, see "Trim pin
   lines beside the plate lines"), in both rows and among the trunks, with empty tracks between the
   bits, and the plate lines under the units take Metal2 and Metal3 by turns. The figures of this
   paragraph were measured on that order.
   dp0, dp3 and dp5 carry 40, 83 and 133 fF, about 40 % of it to quiet pins and supplies. The drivers
   were then sized on the extracted plates, so that bits 3 to 5 move over 14 to 16 ns at typ. Bits 0
   to 2 keep short pull-ups, because a disabled plate is held through its partner's pull-up, and get
   longer pull-downs, because their fast falls kicked disabled neighbours by up to 60 mV. In copies of
   the ``trim_array`` deck that saved the plates, no plate is kicked by more than 40 mV (a disabled
   plate off VREF, or an enabled one the wrong way) at any code and corner. ``trim_array`` on the
   extracted array settles at every code at typ, slow and fast
   (``signoff sim signoff/ardiq.toml trim_array``). In ``rails_trim`` at typ, with trim and res1
   extracted, the worst node is 147.2 mV beyond the rails, and no trim plate goes more than 61 mV
   beyond them.

   Two orders on the way did not hold. With the two plate lines of a bit 1 um apart and nothing
   between them, 10.5 fF from dp0 to dn0 let the falling dp0 pull the rising dn0 50 mV the wrong way.
   With the sign select's trunks moved out past the plate trunks, EXL coupled 12 fF into exl_n, which
   then went 176 mV beyond the rails in ``rails_trim``. EXL now has empty tracks or quiet pins
   beside it.

Footer node of a disabled trim bit floated
   A disabled bit's footer node (m0 to m5) had no driver, and was held only through the pull-downs of
   its two plates. On the first extraction of this array it took 0.90 fF from phn against 0.59 fF
   from php, so each EXL edge left it about 60 mV above VREF. It leaked back into its plates in
   subthreshold, and they still drew over 1 nA 160 ns after the edge. A minimum PMOS (XMH0 to XMH5)
   now holds the footer at VREF while its bit is off. Its tracks also lie lowest in the NMOS row,
   where the phase stubs cross them alike.

Magic's netlist made every conversion dearer
   Magic writes one device for each finger, so the drawn OTA came out with 179 MOS against the
   schematic's 33 and the whole macro with 717 against 425. The 20-cycle run of ``make cost`` at typ
   took 7.92 CPU s a cycle on that netlist, against 4.49 s on the schematic. ``make merged`` now
   merges the fingers of each device (``tcl/fingers.tcl``), and signoff simulates that netlist, at
   4.66 s a cycle. The earlier workaround of keeping the OTA schematic in the macro is gone.

Latch-up distance in the interdigitated pairs
   With each pair drawn one finger a unit, the OTA's sink, cascode and load rows grew long enough that
   fingers lay more than 20 um from a well tie (LU.a, 20 places, and LU.b, 13). ``Row.pair`` now
   puts a tap after every group of four units, which keeps the ABBA pattern symmetric.

Trim pin lines beside the plate lines
   The first cut of the reordered trim array ran each bit's pin line (T0 to T5) between its two plate
   lines, as a quiet neighbour. A pin is quiet during a conversion but not while the search steps the
   code. When T1 fell, the footer let go of the low dp1 before XME1 closed, and the pin's coupling
   threw dp1 254 mV below VSS in ``rails_step`` at typ, against 148.5 mV on the schematic. dp0 and
   dn0 went 114 mV above VDD when T0 rose. The footer line now runs between the two plate lines, and
   the pin lines lie beyond all the plates, in both rows and among the trunks. Each plate takes under
   2 fF from the pins (5.3 fF on dn0), and ``rails_step`` at typ gives 148.1 mV (clean-clone run of
   commit 9be091b). ``trim_array`` settles at every code and corner in that run, and the kicks of the
   paragraph above were not measured again on this order.

CMFB offset of the extracted OTA at ``ss_passive_bcs`` (open)
   At the locked corners the extracted OTA gives a ``cmfb`` error of 0.62, 0.66 and 0.26 % (typ,
   slow, fast), but at the ``ss_passive_bcs`` crossing it gives 1.95 % against 1 %, where the
   schematic gives 0.78 %. The error is a static offset of the output common mode (-1.6 mV before the
   kick). Copies of that run with wiring capacitors removed from the extracted netlist gave 0.85 %
   with none of them, 0.82 % without the eight couplings from the phases to CMC, Y, RP and RN, and
   0.37 % without the 0.92 fF from P2 to Y alone, which comes from MY2's gate stub beside its Y
   strip. A copy with MY2 turned, so that CMC lies beside the stub (0.67 fF from P2 to CMC, 0.32 fF to
   Y), gave 0.40, 0.50 and 0.95 % at the corners and at most 0.83 % at the four crossings. That would
   leave the fast corner 0.05 % from the limit, so MY2 keeps Y beside the stub, and the crossing miss
   stays listed under ``crossings`` in ``signoff/pending``.

Window gates cut the margin and the settling at slow
   The ``ota`` bench closed the loop on a plain 7 pF capacitor with 3 pF on the summing node, 3 pF
   of load and no switch, so it reported the OTA's own margin (88.9 deg at slow). In the macro each
   OTA closes its loop through the output-side window gates of its resonator, which sit near VCM. At
   ss, 1.08 V and 0 C the 2u NMOS there hardly conducts (320 kOhm at 0.6 V) and the 4u PMOS leaves
   11 kOhm, a pole near the loop crossover. The bench now breaks the loops of the macro by double
   injection in both phase states, and gave 47.6 deg for OTA1 and 56.1 deg for OTA2 at slow. The
   ``settle`` bench now holds P2 until y1 rests, in cycles 24 to 27 of a running conversion at
   x = +250 fF and +500 fF. res1 rang at about 7.7 MHz after slewing and settled in up to 416 ns,
   where the earlier bench, which read one P2 against the end of the next P1, gave 159 ns.

   Scratch copies of the extracted netlists with wider PMOS gates gave 70.6, 75.7 and 78.7 deg at
   slow for 4, 6 and 8 times the width. With 12u/32u gates in res1 and 8u/16u in res2 the ring was
   gone, but a tail of about 0.2 mV with a time constant near 150 ns remained, and the worst case
   took 237 ns. Saved inner nodes of the OTA showed the output common mode, the tail node and the
   CMFB node Y drifting together over that time while CMC stood still. The CMFB's 0.5 pF share
   capacitors reach the outputs through 0.5u/1u gates, also near VCM, and the drift of the common
   mode moves the gain of the low output, which sits near 0.51 V in that case. A wider MY2 alone
   made it worse (282 ns). Share gates of 2u/4u brought the worst case to 163.7 ns on the scratch
   copy, and the bench gives 165.9 ns on the redrawn core (``signoff sim`` at slow). The crossings
   have not been rerun on this netlist.

res2's DAC plate past the rails at x = -350 fF
   With the wider gates, the first clean-clone run gave 200.9 mV in ``rails_span`` at typ, against
   198.7 mV before and 200 mV allowed. The node was res2's DAC plate on GN at the P2 edge, 30 mV
   below its summing node, which dipped to -170 mV while the 1u switch between them closed. The two
   summing-side DAC switches of res2 are now 2u.
