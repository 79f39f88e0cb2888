Chain bandwidth
===============

The row ceq_ratio asks that the multiplier's own C_eq at 100 kHz be at least 0.7 of its value at
1 kHz at every corner. Three attempts to meet it failed, and the best ratio reached was 0.50
(fast_hot) and 0.37 (tt), in attempt 3, which missed pm_ccii. The multiplier that was kept holds
every other row, and with 0.95 nF of C_hf its response from vbg to vout falls without a rise
(rise_db at most 0.21 dB). Its ceq_ratio is −0.08 to −0.15.

The limit is the X terminal of the CCII rather than the chain. The X and Z sinks are degenerated
by 1 MΩ for noise, and their bypass gates work in depletion, so the X stage's transconductance
is still rising near 100 kHz and X looks like about 12 kΩ of resistance there. With the 3 kΩ
damping resistor in series, the base capacitor then has a corner near 100 kHz of its own, which
caps the ratio near 0.5 even with an ideal chain. Completing the bypass earlier lowers X to
5 to 6 kΩ, but that resistance is what damps the X terminal against C, and without it the
conveyor loop loses its margin at slow_cold or fast_hot.

The scratch/ folder named here held development decks beside the project; it is not committed, so
those decks are not part of the project and these runs cannot be repeated from it as they stand.

Figures and runs
----------------

The filter bench takes the multiplier's admittance at vout from two ammeters, one into the top
plate of the base capacitor (port base of capmult) and one into OTA4 out+ (iout), so that C_hf and
the load are left out. ceq_1k_nf and ceq_100k_nf are its imaginary part over ω, ceq_ratio is
their ratio, and rise_db is the largest rise of \|vout/vbg\| between 1 kHz and 1 MHz.

Every figure comes from the schematic. The sign-off corners were run as::

    signoff sim signoff/dolquietref.toml BENCH --corner CORNER --samples 0 --out build/signoff/run.BENCH.CORNER

and fast_hot_low (ff, 1.62 V, 125 C, resistors and capacitors low), which the sign-off does not
have, as::

    signoff sim benches/outside/crossings.toml BENCH --corner fast_hot_low --samples 0 --out build/signoff/run.BENCH.fast_hot_low

with BENCH each of filter, loop_mult, loop_ccii, loop_core, noise, shift, dc and psr. The folder
of its own lets two corners run side by side. For attempt 1 and the kept design startup ran at
every corner, idd at tt, and spread_mc as::

    signoff sim signoff/dolquietref.toml dc --corner tt --samples 20 --out build/signoff/run.spread

Attempts 2 and 3 missed pm_ccii on the loop benches, so their start-up, idd and mismatch runs
were left out, except startup at slow_cold for attempt 3. tc ran for the kept design only. The
row psr is not part of this work. It missed at fast_hot_low before (36.0 dB) and is given below
as it came out.

Between attempts, single benches ran at one corner through scratch/chain/dev.toml with two
scratch decks: probe.sp (the filter bench writing the Z, v4, X and mirror nodes over the base
capacitor current) and op.sp (gm/ID and saturation margins). The node figures quoted here come
from probe.sp at tt.

Starting point
--------------

At the start (commit 46be65e), two 46/46 MIM from Z to vcm put the chain's dominant pole near
15 kHz. The multiplier's own C_eq was 1.96 nF at 1 kHz and −0.07 nF at 100 kHz at tt.

.. list-table:: Starting point (tt, slow_cold, fast_hot, fast_hot_low)
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Value
   * - ceq_1k_nf
     - 1.96, 2.16, 1.77, 1.84
   * - ceq_ratio
     - −0.037, −0.030, −0.038, −0.038
   * - rise_db
     - 3.64, 4.80, 2.32, 2.47
   * - psr_10k_db at fast_hot_low
     - 36.0

Attempts
--------

The circuits of attempts 1, 2 and 3 are those of commits 5604be4, 59e827a and 9e32114.

Attempt 1 follows the design review (DR14, DR24 and DR25). The Z capacitors were removed. The
pairs of the six degenerated OTAs on Z went from 20/8 to 10/4, which lowers the gate capacitance
at Z, and their load mirrors from two 8/20 to two 4/5 in series, which lifts the mirror pole from
about 50 kHz to above 300 kHz. Two 2/10 loads had been tried first and left the diode-side pair at
−35 mV of saturation margin at fast_hot_low. With Z bare, v4 rang near 350 kHz, because half of
the current of the OTA3 diode passes its 2/20 sink mirror (doc/failures), so that mirror became
two 2/5. C_hf went from 24 to 120 units (0.95 nF) and the damping resistor from 3 to 6 kΩ
(l = 6.6).

The chain then returned 18.0∠−29° times the base capacitor current at 100 kHz (18.6 at 1 kHz),
and C_eq was still lost, because X stayed at 11.7 kΩ there (probe.sp). The response rose by 3 to
4 dB near 100 kHz.

Attempt 2 added a 46/46 MIM (4.2 pF) from each sink source to vss, beside the depletion gates,
which completes the bypass near 40 kHz and brings X down to 4.9 kΩ at 100 kHz. Damping was 7 kΩ
(l = 8). With 6 kΩ the conveyor loop had 26.7° at slow_cold, and with 9 kΩ it had 11.4° at
fast_hot, where its crossover passes 1 MHz.

Attempt 3 kept the MIM bypass and raised C_hf to 180 units (1.4 nF). The multiplier loop's gain
above the chain pole falls from about 1.9 to 1.3, so less damping is needed at X, and the damping
went to 4.6 kΩ (l = 5). Before that, a resistor of 100 kΩ or 200 kΩ in series with each MIM
bypass was tried with 0.95 nF of C_hf, to keep some of the bypass lead at the conveyor crossover.
pm_ccii stayed below 25° at tt, slow_cold and fast_hot, so it was dropped.

.. list-table:: Figures by attempt, each cell tt, slow_cold, fast_hot, fast_hot_low
   :header-rows: 1
   :widths: 22 26 26 26

   * - Figure
     - 1
     - 2
     - 3
   * - ceq_1k_nf
     - 1.97, 2.18, 1.77, 1.85
     - 1.97, 2.18, 1.77, 1.85
     - 1.97, 2.18, 1.77, 1.85
   * - ceq_100k_nf
     - 0.259, −0.097, 0.595, 0.537
     - 0.528, 0.227, 0.718, 0.678
     - 0.732, 0.423, 0.891, 0.849
   * - ceq_ratio (at least 0.7)
     - 0.131, −0.045, 0.335, 0.291
     - 0.267, 0.104, 0.405, 0.367
     - 0.371, 0.194, 0.502, 0.460
   * - rise_db
     - 3.31, 3.00, 3.48, 4.05
     - 5.87, 7.16, 4.12, 5.29
     - 3.77, 4.67, 2.33, 3.08
   * - pm_mult (deg)
     - 84.5, 78.8, 90.6, 86.8
     - 64.9, 54.9, 77.3, 70.1
     - 122.7, 103.0, 151.7, 140.8
   * - pm_ccii (deg, at least 45)
     - 49.1, 47.0, 56.8, 51.3
     - 60.6, **41.2**, **23.7**, 69.1
     - **44.3**, **38.5**, 55.4, 50.1
   * - pm_core, filter / bypass (deg)
     - 63.0 / 74.3, 71.3 / 82.8, 54.1 / 66.0, 55.5 / 67.7
     - 63.0 / 74.6, 71.3 / 83.0, 54.1 / 66.1, 55.5 / 67.8
     - 63.0 / 74.7, 71.4 / 83.3, 54.1 / 66.3, 55.5 / 68.1
   * - noise, 10 Hz to 100 kHz (µV)
     - 54.2, 47.0, 64.5, 64.9
     - 54.1, 47.0, 64.5, 64.9
     - 52.0, 45.2, 61.9, 62.4
   * - vn_10k_nv (nV/√Hz)
     - 69.8, 59.2, 86.0, 86.4
     - 70.2, 59.6, 86.4, 86.8
     - 60.3, 51.6, 73.7, 74.3
   * - shift (mV)
     - 0.45, 0.30, 0.69, 0.69
     - 0.45, 0.30, 0.69, 0.69
     - 0.45, 0.30, 0.69, 0.69
   * - vout (V)
     - 1.2008, 1.1944, 1.1958, 1.1955
     - 1.2008, 1.1944, 1.1958, 1.1955
     - 1.2008, 1.1944, 1.1958, 1.1955
   * - psr_10k_db (dB)
     - 60.7, 52.7, 62.2, 56.3
     - 60.3, 52.5, 61.8, 56.1
     - 61.6, 53.7, 63.1, 57.4
   * - core_ms (at most 1)
     - 0.564, 0.778, 0.385, 0.407
     - not run
     - 0.889 at slow_cold
   * - settle_ms (at most 3)
     - 0.80, 1.13, 0.61, 0.64
     - not run
     - 1.65 at slow_cold
   * - idd (µA, tt)
     - 27.1
     - not run
     - not run
   * - spread_mc (tt)
     - 0.0053
     - not run
     - not run

Figures in bold miss their row. Attempt 1 holds every row except ceq_ratio, and its response
rises.

Kept design
-----------

The kept multiplier puts the dominant pole back at Z, lower than in attempt 1, so that the
multiplier loop has 92° or more and the response falls without a rise. Its own C_eq at tt is
1.96 nF at 1 kHz, 1.77 nF at 10 kHz, 0.91 nF at 30 kHz and 0.41 nF at 45 kHz. It is attempt 1
with these differences:

.. list-table::
   :header-rows: 1
   :widths: 30 25 45

   * - Device
     - Kept
     - Reason
   * - xzpole1, Z to vcm
     - one 26/26 MIM
     - chain pole near 45 kHz with the OTA gates, no rise at any corner
   * - OTA1 and OTA2 pairs
     - 20/8, as at the start
     - flicker noise and offset
   * - OTA1 and OTA2 load mirrors
     - two 8/10 in series
     - mirror pole near 200 kHz with the mirror offset inside the spread budget
   * - xbypx2, xbypz2, sink bypass
     - 36/36 MIM (2.6 pF)
     - X near 6 kΩ at 100 kHz. The 46/46 MIM leaves 45° at fast_hot with this chain.
   * - xdamp
     - l = 3.3 (3 kΩ), as at the start
     - the slower chain needs no more damping
   * - C_hf
     - 120 units of 50/20 (0.95 nF)
     - multiplier loop gain about 2 above the chain pole

Its circuits are those of commit 3bfbcd5. A first kept version (commit f2a9315) had the 10/4 pairs and 4/5 loads of attempt 1, the 46/46 sink bypass and a
30/30 Z capacitor. It held every row, with ceq_ratio −0.042, −0.116, 0.051 and 0.024 and rise_db
0, 0.24, 0, 0, but spread_mc came to 0.0064 against 0.00667. The small load mirrors carry their
offset into Z undivided by the degeneration, so that version was not kept.

.. list-table:: Kept design, every row
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure (limit)
     - tt
     - slow_cold
     - fast_hot
     - fast_hot_low
   * - ceq_1k_nf / ceq_100k_nf
     - 1.96 / −0.260
     - 2.16 / −0.331
     - 1.76 / −0.146
     - 1.83 / −0.191
   * - ceq_ratio (at least 0.7)
     - **−0.133**
     - **−0.153**
     - **−0.083**
     - **−0.104**
   * - rise_db / peaking_db
     - 0.01 / 0
     - 0.21 / 0
     - 0 / 0
     - 0 / 0
   * - noise (at most 80 µV)
     - 45.9
     - 40.1
     - 54.3
     - 54.4
   * - vn_10k_nv (nV/√Hz)
     - 69.0
     - 58.8
     - 84.7
     - 85.0
   * - shift (at most 3 mV)
     - 0.46
     - 0.33
     - 0.69
     - 0.71
   * - pm_core / pm_core_bypass (at least 45°)
     - 63.0 / 73.2
     - 71.2 / 81.4
     - 54.1 / 65.6
     - 55.5 / 67.2
   * - pm_ccii (at least 45°)
     - 58.9
     - 74.8
     - 50.3
     - 58.2
   * - pm_mult (at least 45°)
     - 98.2
     - 91.9
     - 106.2
     - 102.3
   * - core_ms / bias_ms (at most 1 ms)
     - 0.561 / 0.0068
     - 0.773 / 0.0056
     - 0.383 / 0.0064
     - 0.404 / 0.0063
   * - settle_ms (at most 3 ms)
     - 0.80
     - 1.15
     - 0.62
     - 0.65
   * - vout (1.164 to 1.236 V)
     - 1.2008
     - 1.1944
     - 1.1958
     - 1.1955
   * - psr_10k_db (at least 40 dB)
     - 58.5
     - 51.4
     - 59.7
     - 53.4
   * - tc_ppm at 1.8 V (at most 60)
     - 37.1
     - 35.7
     - 39.3
     - not run

At tt, idd is 27.1 µA (at most 40 µA) and spread_mc is 0.0047 (at most 0.00667).

The shift grew from 0.16 to 0.46 mV at tt with the shorter OTA3 sink mirror (0.15 to 0.45 mV
when that mirror alone was changed). psr at fast_hot_low rose from 36.0 to 53.4 dB in these runs.
That was not a goal of this work and was not traced. start_core at slow_cold moved from
0.767 to 0.773 ms with the 0.95 nF of C_hf (0.889 ms with 1.4 nF in attempt 3), so the op-amp
output stage was left as it was.

Holding C_eq to 100 kHz needs an X terminal well below 5 kΩ at 100 kHz that is damped by
something other than series resistance, which means more current or a faster loop in the CCII X
stage. Its sources and source cascodes, which set that current, were outside this work.

Merged multiplier
-----------------

The kept multiplier was then merged with the changes made for supply rejection and for the
mismatch floor (bias units at 200 nA, a shorter vcm tail, larger bias units, OTA4 loads 40/2).
The larger X-stage currents took pm_ccii at fast_hot to 40.6°, and no damping resistor between
1.5 and 4 kΩ brought it back above 44°. A smaller MIM bypass of the sinks did, at the cost of a
little C_eq at 100 kHz.

.. list-table:: Sink MIM bypass on the merged multiplier (schematic, tt, slow_cold, fast_hot, fast_hot_low)
   :header-rows: 1
   :widths: 16 28 28 28

   * - MIM
     - pm_ccii (deg)
     - rise_db
     - ceq_ratio
   * - 36x36
     - 49.5, 88.6, 40.6, 55.9
     - not kept from that run
     - −0.11, −0.13, −0.06, −0.07
   * - 26x26
     - 67.2, 87.1, 50.3, 65.7
     - 0, 0.02, 0, 0
     - −0.12, −0.13, −0.07, −0.09
   * - 24x24 (kept)
     - 71.2, 84.6, 51.6, 67.5
     - 0, 0.07, 0, 0
     - −0.13, −0.14, −0.07, −0.09
   * - 20x20
     - 80.6, 79.2, 54.4, 71.3
     - 0.02, 0.25, 0, 0
     - −0.13, −0.14, −0.07, −0.09
   * - none
     - 84.0, 61.8, 63.9, 84.9
     - 0.36, 1.27, 0, 0
     - −0.16, −0.15, −0.09, −0.10

Each run is ``signoff sim signoff/dolquietref.toml BENCH --corner CORNER --samples 0`` with BENCH
loop_ccii and filter, on the circuits of commit 35ba2d3 with the MIM size changed. The figures of
the merged multiplier at every corner, on the extracted layout, are in the results.
