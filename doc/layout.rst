Multiplier layout
=================

The capacitance multiplier (capmult) is drawn by a short gdstk script, layout/capmult.py, which
``make layout`` runs to write build/layout/capmult.gds. The GDS is rebuilt from the script and is
not committed. Every device of the netlist is drawn with its own wiring, and the sizes are named
constants in the script that follow circuits/capmult.spice and the files that it includes.

.. image:: capmult_layout.png
   :width: 60%

The picture is drawn from the GDS by ``make layout-png`` (layout/capmult.py of commit 3d08da5). It
shows the drawn layers, not a simulation.

Floorplan
---------

Devices are placed in rows. Each device is a cell of its own with its body tap and its contacts
brought up to via1 pads above it. Above each row lies a channel with one met3 track for each net of
the row, and every pin rises to its track on met2. Nets that reach more than one row, and every port,
run on vertical met2 spines at the right edge, where each track ends on a via2.

From the bottom up, the rows hold:

- OTA3 and the first stage of the CCII
- the X and Z copies of the CCII, their degeneration resistors and bypass gates, and the 3 kohm
  damping resistor
- OTA4
- capmult_bias
- OTA1 to OTA2e, two to a row
- C_hf and the three vcm holding gates, in three rows under the base capacitor
- the base capacitor of 5 by 4 units of 50 by 50 um, with the two Z-pole units beside it

Under the met3 bottom plate of the base capacitor the rows use met1 tracks instead of met3. The top
plates of the base capacitor are joined in met4 and reach the vout spine through a met4 tab, and the
bottom plate reaches its spine through a met3 tab. The tabs sit above the Z-pole units.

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
     - input pair; load and copy stacks; the two source resistors, each in halves of 383 um
   * - OTA3
     - input pair; the four load and copy stacks about one centre; the sink mirror stacks
   * - OTA4
     - input pair of four units a side (ABBAABBA); diode loads and copies in halves; out+ and
       mirror cascodes; sink cascodes; sink mirror stacks
   * - CCII
     - input pair; loads; X and Z sink cascodes, sinks, degeneration resistors (halves of
       547 um), source stacks and source cascodes

The tail units, the bias block, the bypass gates and the capacitors are not matched.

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
     - base capacitor top plates (met4), C_hf gates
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
buffer gate. iout is tied to vout and xf to x, as in the reference. An ammeter in series with vout
gives the admittance, and C_eq is its imaginary part over omega at 1 kHz, with C_hf included. The
harness holds the sequencer's d_cosim model, so the logic must be compiled first (``make logic``,
which ``make signoff`` runs).

From one ``signoff run signoff/capmult.toml`` on commit 3d08da5 with the fault of the next paragraph
in place (SIGNOFF PASS, 19 s on this machine):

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
     - 12 s
   * - lvs
     - pass, 8 ports
     - 8 s
   * - pex
     - pass, 11.8 pF of wiring capacitance
     - 8 s
   * - spec, C_eq at 1 kHz (1.6 to 2.8 nF)
     - 2.298 nF at tt, 2.518 nF at slow_cold, 2.087 nF at fast_hot (extracted layout)
     - 11 s
   * - faults
     - caught by lvs
     - 7 s

The area is 175,918 um2 (324 by 544 um). On the schematic the same bench gives 2.198 nF at tt
(``signoff sim --schematic`` on the same commit), so the extracted wiring adds about 5%.

The planted fault puts the B halves of the degenerated OTA input pairs on the wrong input, a copy
slip in the interleaved pairs, and LVS reports the unmatched z and vcm nets.

Density and antenna rules were not run, and no mismatch sample was simulated. The reference's own
benches still simulate the multiplier's schematic, because the models configuration has no layout
for capmult yet.
