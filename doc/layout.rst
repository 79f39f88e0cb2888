Multiplier layout
=================

The capacitance multiplier (capmult) is drawn by a short gdstk script, layout/capmult.py, which
``make layout`` runs to write build/layout/capmult.gds. The GDS is rebuilt from the script and is
not committed. Every device of the netlist is drawn with its own wiring, and the sizes are named
constants in the script that follow circuits/capmult.spice and the files that it includes.

.. image:: capmult_layout.png
   :width: 60%

The picture is drawn from the GDS by ``make layout-png`` (layout/capmult.py of commit 94a2f52). It
shows the drawn layers, not a simulation.

Floorplan
---------

Devices are placed in rows. Each device is a cell of its own with its body tap and its contacts
brought up to via1 pads above it. Above each row lies a channel with one met3 track for each net of
the row, and every pin rises to its track on met2. Nets that reach more than one row, and every port,
run on vertical met2 spines at the right edge, where each track ends on a via2.

From the bottom up, the rows hold:

- OTA3 and the first stage of the CCII
- the X and Z copies of the CCII, their degeneration resistors, bypass gates and MIM bypass
  capacitors, and the 3 kohm damping resistor
- OTA4
- capmult_bias, with the 26 by 26 um Z-pole capacitor at its right end
- OTA1 to OTA2e, two to a row
- C_hf (120 gates of 50 by 20 um) and the three vcm holding gates, fourteen to a row in nine rows
- the base capacitor of 5 by 4 units of 50 by 50 um, over the left end of the lower four gate rows

The gate rows use met1 tracks instead of met3, because the met3 bottom plate of the base capacitor
lies over them. The top plates of the base capacitor are joined in met4 and reach the base spine
through a met4 tab, and the bottom plate reaches its spine through a met3 tab. Both tabs cross the
right end of the gate rows, which carry no met3 or met4.

Long resistors are straight segments of res_high_po_0p35 at 1 um pitch, joined at alternate ends in
li, so that both terminals lie at the top. Magic extracts each segment, and LVS merges them in series.
A single gate longer than twice its width is turned across the row, with the source below, the
drain above and the gate contact at the side, which keeps the rows short. A device whose diffusion
runs more than 10 um along the row has a body tap at both ends, so that no diffusion lies more than
15 um from a tap (LU.2).

Matching
--------

Pairs are split into halves and placed ABBA along the row. Series stacks are interleaved the same
way, one device of a stack at each end. The layout tests check that each group below shares one
centre.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Block
     - Common centroid
   * - OTA1, OTA2a to OTA2e
     - input pair; load and copy stacks; the two source resistors of the pair, each in halves of
       383 um; the load and copy source resistors in halves of 219 um, placed load, copy, copy,
       load
   * - OTA3
     - input pair of 40/4 in halves; the four load and copy stacks about one centre; the sink
       mirror stacks
   * - OTA4
     - input pair of four units a side (ABBAABBA); diode loads and copies of 80/2 in halves of
       four fingers; out+ and
       mirror cascodes; sink cascodes; sink mirror stacks
   * - CCII
     - input pair; loads; X and Z sink cascodes, sinks, degeneration resistors (halves of
       547 um), source stacks of four devices placed x z z x / z x x z, and source cascodes

The two 24 by 24 um MIM bypass capacitors of the CCII sinks are one cell placed twice, side by side
in the same row, and the layout tests check that they are adjacent. The tail units, the bias block,
the bypass gates and the other capacitors are not matched.

Ports
-----

Every port is labelled in the top cell on its met2 spine, at the spine's upper end.

.. list-table::
   :header-rows: 1

   * - Port
     - Connects
   * - vdd, vss
     - every body tap, source and supply track
   * - vout
     - C_hf gates
   * - base
     - base capacitor top plates (met4)
   * - iout
     - OTA4 out+
   * - vref_y
     - CCII Y input
   * - ib
     - every nbias diode, tail and sink unit
   * - x, xf
     - CCII X terminal with the damping resistor, and the CCII's X feedback input

Sign-off
--------

signoff/capmult.toml is a configuration of kind analog with the corners tt, slow_cold and fast_hot
and one row on capmult alone. Its bench feeds ib and vref_y from the project's biasgen, with en and
the start-up kick through the harness's pin drivers and byp held low through the kit buffer. A
1.2 V bench level reaches vout through rfilter, whose bypass stays open, and vout carries the 2 pF
buffer gate. iout and base reach vout through ammeters and xf is tied to x, as in the reference.
C_eq is the imaginary part over omega, at 1 kHz, of the admittance of the base capacitor and OTA4
out+, so that C_hf and the load are left out, as in the filter bench of the reference. The window
is 1.6 to 2.8 nF. The harness holds the sequencer's d_cosim model, so the logic must be compiled
first (``make logic``, which ``make signoff`` runs).

From one ``signoff run signoff/capmult.toml`` on commit 8ed9399 (SIGNOFF PASS, 71 s on 8 cores):

.. list-table::
   :header-rows: 1

   * - Check
     - Result
     - Time
   * - lock
     - pass
     - 0 s
   * - drc
     - no violation in the kit's KLayout deck or in Magic's full rules
     - 42 s
   * - lvs
     - pass
     - 19 s
   * - pex
     - pass
     - 18 s
   * - spec, C_eq at 1 kHz (1.6 to 2.8 nF)
     - 2.117 nF at tt, 2.344 nF at slow_cold, 1.905 nF at fast_hot (extracted layout)
     - 29 s
   * - faults
     - both caught by lvs
     - 28 s

The area is 369,562 um2 (433 by 853 um). It grew from 292,975 um2 with the degenerated load
mirrors, because the rows of degenerated OTAs, two to a row, set the block's width
(doc/attempts/multiplier_imbalance.rst). The fair comparison is a passive stack of nfet gate under
cap_mim_m3_1, which holds about 9.9 fF/um2. The 3.07 nF that vout sees at 1 kHz (2.1 nF from the
multiplier and 0.95 nF of C_hf) would take about 310,000 um2 as such a stack, 16% less than the
multiplier, with no multiplier noise and no imbalance shift. The multiplier's case therefore rests on
the linearity of the MIM against a MOS gate, not on area, until C_hf shrinks.

Two faults are planted. The layout fault puts the B halves of the degenerated OTA input pairs on the
wrong input, a copy slip in the interleaved pairs, and LVS reports the unmatched z and vcm nets. The
schematic fault swaps OTA4's inputs, and LVS finds the schematic and the layout apart.

Density and antenna rules were not run, and no mismatch sample was simulated.

Inside the reference
--------------------

signoff/dolquietref.toml gives capmult its layout, so the reference's benches simulate the netlist
that Magic extracts from build/layout/capmult.gds, while the other blocks stay schematic. capmult
stays a leaf in library.cells. The estimated wire loads of circuits/dolquietref.spice stay, because
they stand for the top-level wiring between the blocks, which is not drawn. The branch currents and
saturation margins of the multiplier are read from named devices, which the extraction renames, so
they come from a configuration of their own on the schematic (signoff/margins.toml). The figures of
every row on the extracted multiplier are in the results.
