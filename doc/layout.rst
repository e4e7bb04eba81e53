Drawn core
==========

The first resonator network, its OTA and the trim array are drawn by one KLayout script,
``layout/core.py``, from the kit's PCells (library SG13_dev), one PCell at a time. ``make gds`` runs
it and writes ``build/core/trim.gds``, ``res1.gds`` and ``ota.gds``, which are never committed.
``make merged`` then has signoff extract them with Magic (capacitance only) and merges the parallel
fingers of each device into one (``tcl/fingers.tcl``), and ``make core`` runs ``signoff run`` on
``signoff/trim.toml``, ``signoff/res1.toml`` and ``signoff/ota.toml``. Each of these checks DRC with
the kit's KLayout deck, LVS with Magic and netgen against the schematic in ``spice/``, and simulates
the merged netlist in one bench of its own. ``signoff/ardiq.toml`` names the same layouts and merged
netlists, so every row of the whole macro runs on the extracted core.

.. image:: layout_trim.png
   :width: 32%
.. image:: layout_res1.png
   :width: 32%
.. image:: layout_ota.png
   :width: 32%

Why the fingers are merged
--------------------------

Magic writes one device for each finger. With its netlist the drawn OTA alone holds 179 MOS where
the schematic has 33, and the macro 717 where the schematic has 425. We timed the 20-cycle run of
``make cost`` at typ on one core: 4.49 CPU s a cycle on the schematic, 7.92 s on Magic's netlist and
4.66 s on the merged one. The merged netlist keeps every capacitor of Magic's, and fingers merge
only where they share model, length, gate, bulk and both diffusion nets. A finger that is turned the
other way brings its drain area to the source. ``signoff`` matches the merged netlist against the
schematic in its ``pex`` check, as it does Magic's.

How a block is built
--------------------

Every device keeps the schematic's w, l and ng, and each capacitor is one ``cap_cmim`` instance, as
LVS compares sizes within 1 %. Transistors stand side by side in rows, one well to a row, with taps
between groups. The fingers of a device are joined by a poly bar below the active area, and the gate
contact sits at the left end of that bar. A device in an n-well that is wider than 36 um gets one
more tap above its middle finger, because LU.a allows at most 20 um from p+ active to a well tie.
Every source, drain and gate rises on Metal2 to a Metal3 track of its own net in the channel above
the row. A net that leaves its row runs along its track to a vertical Metal4 trunk in the left
margin, and the trunks join the rows and the capacitor arrays. In res1 and the OTA, top plates leave
the capacitor arrays on TopMetal2 and bottom plates on Metal4, and each drops to a Metal3 line that
runs to its trunk. Ports are labelled on their trunks, except SUMP and SUMN of the trim array, which
are labelled on their TopMetal2 spines.

A track, trunk or line is ordered by first use unless the block gives an order. Where coupling
matters the order is explicit, and empty slots set noisy nets apart.

Matched pairs are drawn one finger a unit and interdigitated as ABBA ABBA, with a tap after every
group of four. Where each device has an even number of fingers the pattern is a palindrome, so the
two share one centroid. The OTA's input pair (16 fingers each), its sinks (10) and its regulated
cascodes (10) are common centroid this way. Its PMOS loads and their cascodes have 7 fingers each,
so they are interdigitated with centroids half a finger apart.

Trim array
----------

The 126 units of 6 fF (1.95 um square) stand in 8 rows of 16 at a 3.6 um pitch, inside a ring of
dummies whose plates are shorted together and tied to VSS. Rows run P N N P P N N P from the bottom,
so the P and N halves share one centroid. TopMetal1 bands join the top plates of each run of rows,
and TopMetal2 spines over the first and last columns join the bands to SUMP and SUMN. Each unit's
bottom plate drops to the line of its bit under its row. The lines of bits 5, 0 and 4 run on Metal2
and those of bits 3, 1 and 2 on Metal3, in that order from the bottom, so lines on one metal lie
1 um apart and bits 5 and 4 have only smaller bits beside them. With every line on Metal3 at
0.5 um, dp3 coupled 42 fF to dp4.

The bits of row 0 and row 3 are given as strings, and rows 7 and 4 are the same rows turned through
180 degrees, so every bit of a half but bit 0 is point-symmetric about the array's centre. Each N row repeats
the P row beside it.

.. list-table::
   :header-rows: 1

   * - Row
     - Side
     - Bits, column 0 to 15
   * - 7
     - P
     - 4553545525453545
   * - 6
     - N
     - as row 7
   * - 5
     - N
     - as row 4
   * - 4
     - P
     - 3554545d12543545
   * - 3
     - P
     - 5453452105454553
   * - 2
     - N
     - as row 3
   * - 1
     - N
     - as row 0
   * - 0
     - P
     - 5453545255453554

Bit 0 has a single unit, so it is the one bit without a common centroid, and its mirror slot (d)
holds a plate without a capacitor, tied to VSS. The edge columns hold bit 5 four times and bits 4 and
3 twice each, because a unit beside the ring couples less to its band.

The sign select and the plate drivers stand in two rows, the NMOS below and the PMOS in one n-well
on VDD above. Each bit's footer line runs between its two plate lines, with empty tracks between
the bits, in both rows and among the trunks. The pin lines (T0 to T5) lie beyond all the plates,
because a plate takes a pin's edge when the search steps the code, and EXL has empty tracks or
driven lines beside it. In order of first use the plate lines lay side by side, dp3 and dp5 carried
146 and 189 fF of wiring, and the plates moved far slower than the drivers were sized for. They now
carry 83 and 134 fF, and the drivers are sized on the extracted plates (``doc/failures.rst``).

First resonator network
-----------------------

The four storage capacitors (68.3 um square) stand two by two, pair 1 on one diagonal and pair 2 on
the other, so both pairs share one centroid. The four DAC units (12.85 um square) stand two by two
in the same way, the P units on one diagonal. Each array has its own ring of 5 um wide dummies,
shorted and tied to VSS, 2 um from the capacitors.

The switch tracks, the trunks and the Metal3 lines below the arrays are mirror images about the
summing nodes, so each P net has the same kind of neighbour as its N net. The lines run D1P, an
empty slot, B1P, B2P, A1P, A2P, GP, VSS, GN, A2N, A1N, B2N, B1N, an empty slot and D1N, which keeps
every drive line at an outer edge, away from the summing-side lines. In the switch row the windows
and phases take the tracks nearest the devices, two empty tracks set them apart from the plates, and
SUMP and SUMN sit in the middle with an empty track between them. With the tracks in order of first
use, the W0 track lay beside SUMP (2.4 fF, against 0.3 fF to SUMN) and res1 missed the ``settling``
row at slow.

The output-side window gates are 12 um NMOS and 32 um PMOS in 6 and 8 fingers, with the plate on the
inner strips. Each window's two PMOS gates follow a well tap of their own, because four of them
between taps left p+ active more than 20 um from a tie (LU.a).

The schematic's estimated bottom-plate parasitics (350 fF on each B node) and wire loads are gone
from ``spice/res1.sp``. The extracted network carries 1142 fF of wiring in all.

OTA
---

The OTA stands in four rows: the sinks and the NMOS bias, the regulated cascodes with the CMFB
switches and the bias resistor, the tail with the input pair and the PMOS master branch, and the
PMOS loads with the booster loads. Three capacitor arrays stand above the rows, each in its own ring
of dummies: the CMFB sense capacitors (25.5 um), the CMFB switched capacitors (18 um) and the
compensation pair (36 um). The compensation capacitors are mirrored, CC1 with its top plate on OUTP
and CC2 with its top plate on OUTN, so each output carries one top plate and one bottom plate.

The CMFB switches are at the left end of their rows, next to the trunks, so CMC, Y, RP and RN run
short. The rows, the trunks and the capacitor lines all have explicit orders that put CMC, Y, RP, RN,
the inputs and the booster gates (GP, GN) between quiet nets, space the phases off with empty slots,
and give the P and N sides the same neighbours. The capacitor lines run under all three arrays in
this order from the arrays down:

.. list-table::
   :header-rows: 1

   * - Line
     - Plates
   * - CMC
     - bottom plates of the sense capacitors
   * - VSS
     - dummy rings
   * - OUTP
     - top plates of CSP and CC1, bottom plate of CC2
   * - RP
     - top plate of CRP
   * - Y
     - bottom plates of CRP and CRN
   * - RN
     - top plate of CRN
   * - OUTN
     - top plates of CSN and CC2, bottom plate of CC1

An empty track lies between each pair of neighbours except RP, Y and RN. MY2, the switch from Y to
CMC, has its Y strip beside its gate stub, so P2 couples into Y rather than CMC.

Results
-------

Each figure comes from the extracted layout, from the clean-clone run of ``.ci/run`` of commit
0a0693d, in the block's own configuration. LVS counts the devices after dummies and parallel fingers
are merged.

.. list-table::
   :header-rows: 1

   * - Block
     - Area
     - DRC
     - LVS
     - Wiring
     - Row
     - Worst over corners
   * - trim
     - 10501 um²
     - clean
     - match, 178 devices
     - 1073 fF
     - largest step, 5 samples a corner (at most 8 fF)
     - 6.98 fF
   * - res1
     - 45979 um²
     - clean
     - match, 40 devices
     - 1142 fF
     - spread of DAC1 over storage, 5 samples a corner (at most 1 %)
     - 0.41 %
   * - ota
     - 33139 um²
     - clean
     - match, 40 devices
     - 1404 fF
     - worst phase margin of the loops in the macro (at least 60 deg)
     - 75.7 deg

The macro's own rows on the extracted core are in the README. The layout fault of
``signoff/trim.toml`` is ``tests/faults/trim_unit_on_wrong_bit.patch``, which changes one character
of the unit pattern and so moves four units from bit 5 to bit 4. LVS reports the size mismatch.
``signoff/ota.toml`` swaps the OTA's input gates in the schematic, and LVS reports the nets that
differ.
