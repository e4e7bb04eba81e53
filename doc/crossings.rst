Crossings
=========

The three corners of ``signoff/corners.toml`` move every knob together. Slow is ss devices at
1.08 V and 0 C with worst-case passives, and fast is ff devices at 1.32 V and 85 C with best-case
passives. The specification's ranges also allow the combinations in between, and a block can fail
there while both extremes pass. Slow devices run hot, fast devices can see the low supply, and the
rppd and rsil resistors and the cap_cmim capacitors can sit at the opposite end from the
transistors. We call these combinations the crossings.

Before the corners count as closed, each block's shortest bench is run once at every crossing.
The runs are made by hand and stay out of CI, which keeps judging the locked corners. They have
their own configuration, ``sweeps/crossings.toml``, with its own corners in place of the locked ones,
and it repeats the specification's limits for the block benches at every crossing. ``make crossings``
runs all of it through ``signoff run``.

Corners
-------

VREF stays at 1.0 V and VCM at 0.6 V at every crossing, as in the locked corners, because both come
from the sensor chip.

.. list-table::
   :header-rows: 1
   :widths: 18 10 8 8 20 36

   * - Crossing
     - Process
     - VDD
     - Temp
     - res, cap, hbt
     - What it probes
   * - ``slow_hot``
     - ss
     - 1.08 V
     - 85 C
     - wcs
     - slow devices, hot
   * - ``fast_hot_low``
     - ff
     - 1.08 V
     - 85 C
     - bcs
     - fast devices, hot, at the low supply
   * - ``ss_passive_bcs``
     - ss
     - 1.08 V
     - 0 C
     - bcs
     - slow transistors against low resistors and small capacitors
   * - ``ff_passive_wcs``
     - ff
     - 1.32 V
     - 85 C
     - wcs
     - fast transistors against high resistors and large capacitors

Runs
----

Every figure below comes from one run on the schematic (no layout is drawn yet), made from the
project's root with

::

    signoff sim sweeps/crossings.toml BENCH --corner CROSSING -j 1 --out build/cross/BENCH-CROSSING

with ``--samples 5`` added for ``trim_array``, whose step rows ask for five mismatch samples. The
run folder keeps the deck, the log and ``spec/values.csv``. Signoff's fixed seeds were used, and at
most two simulations ran at once. The six block benches ran at all four crossings, 24 runs in all.
The whole-modulator benches (``mod``, ``mod_span`` and ``trim``) were not run, and neither was
``make crossings`` as a whole, since it repeats exactly these runs.

These runs were made on an earlier netlist. Since then the clock generator, the comparator, the
trim array, the excitation drivers and the OTA have been rebuilt, and none of the runs below has
been repeated on them, so every figure here is for the earlier blocks. The crossings are to be run
again on this netlist, with ``edges`` and ``rails`` added, before the corners count as closed.

Results
-------

A figure that misses the specification's limit, or that a run failed to produce, is marked as a
miss. A run that gave no figure never counts as a pass.

.. list-table::
   :header-rows: 1
   :widths: 17 10 9 9 11 9 27 8

   * - Row
     - Limit
     - ``slow_hot``
     - ``fast_hot_low``
     - ``ss_passive_bcs``
     - ``ff_passive_wcs``
     - Run (BENCH, with ``CROSSING`` as above)
     - View
   * - ``ota_gain``
     - >= 55 dB
     - 69.8
     - 69.1
     - 69.6
     - 74.3
     - ``ota``
     - schematic
   * - ``ota_phase_margin``
     - >= 60 deg
     - 88.4
     - 87.0
     - 88.1
     - 87.7
     - ``ota``
     - schematic
   * - ``cmfb_stable``
     - <= 1 %
     - 0.18
     - 0.49
     - **1.14, miss**
     - 0.39
     - ``cmfb``
     - schematic
   * - ``bias_startup``
     - <= 20 us
     - 6.9
     - 6.8
     - 7.8
     - 6.5
     - ``bias``
     - schematic
   * - ``trim_range_pos``
     - >= 240 fF
     - 415.0
     - 343.1
     - 343.0
     - 415.0
     - ``trim_array``
     - schematic
   * - ``trim_range_neg``
     - >= 240 fF
     - 415.0
     - 343.1
     - 343.0
     - 415.0
     - ``trim_array``
     - schematic
   * - ``trim_step``, worst of 5 samples
     - <= 8 fF
     - 6.77
     - 5.60
     - 5.60
     - 6.77
     - ``trim_array`` with ``--samples 5``
     - schematic
   * - ``trim_monotonic``, worst of 5 samples
     - >= 0 fF
     - 6.22
     - 5.14
     - 5.14
     - 6.22
     - ``trim_array`` with ``--samples 5``
     - schematic
   * - ``settling``
     - <= 195 ns
     - 153.2
     - 65.9
     - **no figure, miss** (simulator stop)
     - 103.2
     - ``settle``
     - schematic

The trim figures follow the capacitor corner alone, as expected of a cap_cmim array driven from
VREF. The full-scale step in ``settle`` is 458 mV at ``fast_hot_low`` against about 400 mV at the
others, because the bridge's charge is fixed while the bcs storage capacitors are smaller.

Misses
------

CMFB error at ``ss_passive_bcs``
   The output common mode reads 1.14 mV off VCM 16 cycles after the kick, against 1 mV allowed. The
   CMFB loop itself is fine, since the 100 mV kick is gone within one cycle. What remains is a static
   offset. The common mode was already -0.72 mV before the kick and creeps on to about -1.2 mV by the
   end of the run. A copy of the run with the node voltages saved shows the replica cascode MB3 in the
   OTA's master branch in triode. VCP sits at 0.380 V and F2 at 0.373 V, so MB3 has 7 mV across it,
   and F2 falls 44 mV below the folding nodes (0.417 V). MB2 then no longer copies the sinks, and the
   refresh level moves. Two effects add up at this crossing. The bcs rsil resistor in the bias raises
   its current (12.1 uA in the ``bias`` run, against 8.8 uA at ``slow_hot``), and the larger current
   lowers VBP and drops more across the bcs rppd R2 (183 mV against 162 mV with wcs resistors). With the resistors at wcs and everything else unchanged, VCP
   rises to 0.422 V, F2 sits within 1 mV of the folding nodes and the error is 0.16 %. With the
   capacitors at wcs and the resistors at bcs the error stays at 1.1 %, so the resistor corner alone
   causes it. This is the failure mode described in ``doc/failures.rst`` under "Replica cascode in
   triode at slow", which R2 was sized for at wcs.

No settling figure at ``ss_passive_bcs``
   ngspice stopped with "Timestep too small ... trouble with node vdd" at 487 ns, during the 1 us
   supply ramp, when VDD was about 0.53 V. The clock has not started by then. A copy of the deck run
   with every node saved shows the clock generator resolving its logic all at once in the last steps
   before the stop. The gap flag (``x``) rises from 0.31 V to 0.52 V while both counter masters
   (``m0``, ``m1``) and the late delivery controls (DAD, DBD) fall to ground. At ss and 0 C the
   thresholds are high, so the logic stays undecided up to about half the supply and then switches
   together. The stop does not depend on the passives. The same copy stops at ss and 0 C with every
   combination of bcs and wcs resistors and capacitors (at 487 to 597 ns), and the locked slow corner
   stops at 597 ns on this tree as well (``signoff sim signoff/ardiq.toml settle --corner slow``).
   The 152.1 ns at slow in the README was committed on the OTA branch, before the clock generator
   rework was merged. With
   a 10 ns supply ramp in a copy of the deck the start-up passes and res1 settles in 108.3 ns, so the
   resonator would meet the row here. That copy is a diagnosis only, and the row stays a miss at this
   crossing. It is the time-step failure already open in ``doc/failures.rst``, now met at the start-up
   of the clock generator instead of at a clock edge.

Other figures
-------------

These figures have no row in the configuration, but they moved enough to be worth knowing.

.. list-table::
   :header-rows: 1
   :widths: 30 14 11 11 11 11 12

   * - Figure
     - Plan
     - ``slow_hot``
     - ``fast_hot_low``
     - ``ss_passive_bcs``
     - ``ff_passive_wcs``
     - Bench
   * - non-overlap gap (ns)
     - 2 to 5
     - 3.24
     - 1.68
     - 2.86
     - 1.33
     - ``phases``
   * - phases checks failed, of 335
     - 0
     - 0
     - 0
     - 0
     - 0
     - ``phases``
   * - loop crossover (MHz)
     - 12
     - 8.6
     - 11.5
     - 13.7
     - 8.8
     - ``ota``
   * - OTA supply current (uA)
     - 280
     - 227
     - 318
     - 308
     - 233
     - ``ota``
   * - in-band noise estimate at -6 dBFS (dB)
     - 78.4
     - 77.85
     - 78.08
     - 78.91
     - 77.88
     - ``ota``

The non-overlap gap falls below the planned 2 ns at both fast crossings, although every check of the
``phases`` bench passed. The noise estimate falls below the specification's 78 dB peak SNDR at
``slow_hot`` and ``ff_passive_wcs``. That row is judged on the behavioural model, which is not built
yet, so this is an early warning rather than a miss. At 85 C with wcs capacitors the kT/C term
reaches -82.5 dBc and the released pair -83.9 dBc, because the switched capacitance grows while the
sensor's signal charge does not. At ``ss_passive_bcs`` the larger bias current lifts the loop crossover
to 13.7 MHz with 88 degrees of phase margin.

The logs also hold a few warnings that did not affect a figure. The kit's resistor model warns that
V(i1,c) exceeds vmax during gmin stepping of the operating points in ``ota`` at ``fast_hot_low``
and ``ff_passive_wcs``. One code of the nominal ``trim_array`` run at ``ss_passive_bcs`` reported a
singular matrix at xtrim.dn3 before gmin stepping solved it, and every code of every trim run
settled.
