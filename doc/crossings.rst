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

The figures below were taken before the output-side window gates of res1 and res2 and the OTA's
CMFB share gates were widened, with the earlier ``ota`` bench (the OTA in a plain capacitor load) and
the earlier ``settle`` bench (one P2 read against the end of the next P1). They have not been
rerun on the present netlist.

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

Every figure below comes from one run on the drawn core, with trim, res1 and ota simulated from
their extracted netlists (parallel fingers merged) and every other block from its schematic, made
from the project's root with

::

    signoff sim sweeps/crossings.toml BENCH --corner CROSSING -j 1 --out build/cross/BENCH-CROSSING

with ``--samples 5`` added for ``trim_array``, whose step rows ask for five mismatch samples. The
run folder keeps the deck, the log and ``spec/values.csv``. Signoff's fixed seeds were used. The
eight benches ran at all four crossings, 32 runs in all. ``rails``, ``trim_array`` and ``settle`` ran
on the netlist of commit 9be091b. ``ota``, ``cmfb``, ``bias``, ``phases`` and ``edges`` ran on the
netlist just before it, which differs only in the trim array's wiring, and none of their decks
includes the trim array. The conversions (``mod``, ``mod_span`` and ``trim``) were not run at the
crossings, and neither was ``make crossings`` as a whole, since it repeats exactly these runs.

Results
-------

A figure that misses its limit, or that a run failed to produce, is marked as a miss. A run that gave
no figure never counts as a pass. The rows from ``rails`` down are rows of our own.

.. list-table::
   :header-rows: 1
   :widths: 24 12 10 10 10 10 12

   * - Row
     - Limit
     - ``slow_hot``
     - ``fast_hot_low``
     - ``ss_passive_bcs``
     - ``ff_passive_wcs``
     - Bench
   * - ``ota_gain`` (dB)
     - >= 55
     - 69.9
     - 68.8
     - 70.9
     - 74.2
     - ``ota``
   * - ``ota_phase_margin`` (deg)
     - >= 60
     - 88.7
     - 87.1
     - 88.2
     - 88.0
     - ``ota``
   * - ``cmfb_stable`` (%)
     - <= 1
     - 0.52
     - 0.27
     - **1.95, miss**
     - 0.15
     - ``cmfb``
   * - ``bias_startup`` (us)
     - <= 20
     - 6.9
     - 6.8
     - 7.8
     - 6.5
     - ``bias``
   * - ``trim_range_pos`` and ``_neg`` (fF)
     - >= 240
     - 432.0
     - 360.1
     - 360.0
     - 431.9
     - ``trim_array``
   * - ``trim_step``, worst of 5 samples (fF)
     - <= 8
     - 6.98
     - 5.82
     - 5.82
     - 6.98
     - ``trim_array``
   * - ``trim_monotonic``, worst of 5 samples (fF)
     - >= 0
     - 5.83
     - 4.77
     - 4.75
     - 5.84
     - ``trim_array``
   * - ``settling`` (ns)
     - <= 195
     - 128.7
     - 78.0
     - 110.3
     - 127.9
     - ``settle``
   * - ``rails`` (mV)
     - <= 200
     - 161.9
     - 140.8
     - 163.6
     - 178.4
     - ``rails``
   * - ``edges_finished``
     - 1
     - 1
     - 1
     - 1
     - 1
     - ``edges``
   * - ``phases_errors``
     - 0
     - **14, miss**
     - 0
     - 0
     - 0
     - ``phases``
   * - ``phase_gap`` (ns)
     - >= 1
     - 6.02
     - 2.86
     - 4.99
     - 2.44
     - ``phases``
   * - ``drive_lead`` (ns)
     - >= 0.5
     - 3.73
     - 1.75
     - 3.09
     - 1.48
     - ``phases``
   * - ``ota_white_noise`` (nV/rtHz)
     - <= 9.5
     - **9.75, miss**
     - 8.96
     - 6.80
     - 9.48
     - ``ota``
   * - ``ota_crossover`` (MHz)
     - <= 12
     - 7.97
     - 10.80
     - **13.62, miss**
     - 8.06
     - ``ota``
   * - ``noise_estimate`` (dB)
     - >= 78.4
     - **77.98, miss**
     - **78.22, miss**
     - 79.06
     - **78.01, miss**
     - ``ota``

The worst node of ``rails`` is a storage plate of res1 at ``slow_hot`` (13.1 us) and just after
reset at ``fast_hot_low``, the electrode node behind SUMP at ``ss_passive_bcs`` and a DAC capacitor of
res2 just after reset at ``ff_passive_wcs``. The trim figures follow the capacitor corner alone, as
expected of a cap_cmim array driven from VREF. On the schematic, before the core was drawn, the
same runs gave the same verdicts except ``cmfb_stable`` at ``ss_passive_bcs`` (0.78 %), with
``rails`` at 141.5 to 175.0 mV and ``settling`` at 83.3 to 152.1 ns.

Misses
------

DAC plates of res1 late at ``slow_hot``
   ``phases`` wants every DAC plate within 10 % of its level by 40 ns after the phase edge. At ss,
   1.08 V and 85 C the D1 plates rise to 90 % only 39 to 40 ns after DRV, which itself comes 3.7 ns
   after the phase, so 14 plate checks fail. Their falls take 20 ns, and the D2 plates rise in
   21 ns. D1 carries two 250 fF units on the same l = 0.5 um drivers as D2's one unit, and the pull-up
   from VREF is the weaker side when hot. The plates still settle long before the summing-side switch
   opens, about 190 ns after the phase edge. A copy with the D1 pull-ups at 0.8 um instead of 0.6 um
   met ``phases`` here (no errors, gap 6.02 ns, lead 3.75 ns). A whole ``signoff run`` of that copy
   (8 cores, 1039 s) then met every row that CI meets, but the drive and summing-side plates at slow
   reached 195.1 mV beyond a rail in ``mod`` (``plate_excursion``, limit 200 mV) against 163.6 mV on
   this netlist, with ``rails_span`` at 198.4 mV. A second copy with 0.7 um pull-ups also met
   ``phases`` here, and at slow gave ``rails`` 181.8 mV but ``plate_excursion`` 194.4 mV
   (``signoff sim`` of ``mod`` and ``rails`` at slow only). The faster D1 edge takes the margin of
   the plate row, and the trim bench's plates were not run on either copy, so neither is part of
   this netlist. The miss stays listed under ``crossings`` in ``signoff/pending``.

OTA noise rows when hot
   At 85 C the in-band estimate falls to 77.98 to 78.22 dB at three crossings, against 78.25 dB at
   the fast corner, which already misses (``signoff/pending``). The kT/C term reaches -82.5 dBc and
   the released pair -83.8 dBc with wcs capacitors, because the switched capacitance grows while the
   sensor's signal charge does not. The white noise reaches 9.75 nV/rtHz at ``slow_hot``, where the
   pair's current is lowest (205 uA for the OTA).

Loop crossover at ``ss_passive_bcs``
   The bcs resistor in the bias raises the OTA current to 277 uA while the capacitors shrink, so the
   loop crossover reaches 13.6 MHz with 88.2 degrees of phase margin. The row bounds the noise
   bandwidth, and the noise estimate there is the best of the crossings (79.06 dB), so the miss costs
   nothing in noise, but the row is missed and stays listed.

The ``ota`` logs at ``slow_hot``, ``fast_hot_low`` and ``ss_passive_bcs`` also hold the kit's
resistor-model warning that V(i1,c) exceeds vmax, printed around the gmin stepping of an operating
point. The operating points then converged, and these logs were not read further.

CMFB offset of the extracted OTA at ``ss_passive_bcs``
   The drawn OTA's output common mode sits 1.6 mV below VCM there, so the ``cmfb`` error reads
   1.95 % against 1 % (0.78 % on the schematic). Most of it comes from 0.92 fF between P2 and the
   CMFB node Y at MY2's gate stub. Turning MY2 round moved that coupling onto CMC and met the
   crossing (0.83 % at most), but left the fast corner at 0.95 %, so it was not taken
   (``doc/failures.rst``). The miss stays listed under ``crossings`` in ``signoff/pending``.
