Core noise
==========

The integrated output noise of the whole reference was brought from 93.9 µV to 50.2 µV at tt
(10 Hz to 100 kHz, filter active, limit 80 µV) by changes to the bandgap core, in the attempts
listed below.

The scratch/ folder named here held development decks beside the project; it is not committed, so
those decks are not part of the project and these runs cannot be repeated from it as they stand.

Every figure comes from ``signoff sim signoff/dolquietref.toml BENCH --corner CORNER --samples 0``
on the schematic, unless a scratch deck is named. Device shares come from
scratch/core/fullnoise.sp and fullspot.sp (the noise bench with ``.noise`` device contributions,
run through scratch/core/full.toml), and the core's own spectrum at vbg from
scratch/core/psrnoise.sp. Figures are at tt unless a corner is named. PM is given as filter
active / bypass closed, in degrees, and PSR as vout / vbg at 10 kHz, in dB. The multiplier was
being changed beside this work, so the vout PSR and the multiplier's share of the noise moved
between attempts for reasons outside the core.

Starting point
--------------

At 93.9 µV the core gave about 83 µV and the multiplier 39.9 µV. The core's share was almost
entirely base-current flicker noise of the pnp (Q1 62.2 µV, the eight Q2 units 42.8 µV together)
and the op-amp (33.9 µV, mostly the flicker and thermal noise of the NMOS mirror load). The
3.4 µm pnp model has af = 1.30, so its input voltage noise falls only as I^-0.35 with current
and as n^-0.15 with the number of parallel units. A larger core current or a larger N could not
have removed enough of it within the supply current limit.

The 0.68 µm pnp (sky130_fd_pr__pnp_05v5_W0p68L0p68) has the same kf with af = 1.61. At the
currents of this core, four of its units carry about 1/300 of the flicker power of one 3.4 µm
unit, so every attempt below uses it.

Attempts
--------

.. list-table::
   :header-rows: 1
   :widths: 4 40 12 44

   * - No.
     - Change
     - Noise (µV)
     - Other figures
   * - 0
     - First cut: Q1 one and Q2 eight units of pnp_05v5_W3p40L3p40, R1 two units, R2 19
       units, divider 1 to 33.
     - 93.9
     - vout 1.2002 V, TC 26.1 ppm/°C, PM 64.8 / 69.9, PSR 41.0 / 61.7, 26.87 µA,
       noise_10k 108.8 nV/√Hz.
   * - 1
     - Q1 eight and Q2 64 units of pnp_05v5_W0p68L0p68, resistors unchanged
       (fullnoise.sp).
     - 54.8
     - vbg 1.2228 V, TC 64.9 ppm/°C with its peak near 70 °C. The pnp share fell to about
       5 µV. The op-amp (32.9 µV) and the multiplier (39.2 µV) remain.
   * - 2
     - R2 18 units and a 4.6 µm piece, for less PTAT slope.
     - not run
     - vout 1.2003 V, TC 41.8 ppm/°C with its peak near 35 °C.
   * - 3
     - R2 piece 8.1 µm, divider 1 to 30 units and a 2.2 µm piece.
     - 54.1; slow_cold 50.3; fast_hot 62.7
     - vout 1.2005 V, TC 37.0 / 36.7 / 37.7 ppm/°C at the three corners. PM 74.3 / 82.7
       at slow_cold, 57.2 / 66.6 at fast_hot. PSR 50.6 / 58.4, slow_cold 44.3 / 47.7,
       fast_hot 50.9 / 60.6. 26.84 µA. Start-up settle 0.76 / 1.54 / 0.55 ms, core
       0.57 / 0.84 / 0.39 ms. noise_10k 101.9 and 124.5 nV/√Hz at tt and fast_hot.
   * - 4
     - Ratio 1:24 (Q1 four units, Q2 96), R1 three units, R2 17 units and a 5.0 µm piece,
       divider 1 to 31 units. The larger ΔVBE lowers the gain on the op-amp's noise from
       about 10.5 to about 7.
     - 50.1; slow_cold 51.2; fast_hot 57.6
     - vout 1.2004 V, TC 36.7 ppm/°C, noise_10k 94.0 nV/√Hz. PM 55.1 / 63.3, slow_cold
       64.9 / 66.2, fast_hot 44.7 / 55.5, which misses. The feedback factor rose with R1.
       PSR slow_cold 43.3 / 47.6.
   * - 5
     - Miller capacitor 1.4 pF (26.5 µm square).
     - not run
     - PM fast_hot 50.8 / 59.4, PSR vbg slow_cold 48.1.
   * - 6
     - Miller capacitor 1.7 pF (29 µm square).
     - 50.2; slow_cold 51.4; fast_hot 57.7
     - Kept. The figures are in the next table.

Result
------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Noise, 10 Hz to 100 kHz (µV)
     - 50.2
     - 51.4
     - 57.7
   * - Noise at 10 kHz (nV/√Hz)
     - 94.1
     - 79.3
     - 115.8
   * - vout (V)
     - 1.2004
     - 1.1942
     - 1.1952
   * - TC (ppm/°C)
     - 36.5
     - 35.1
     - 38.7
   * - PM, filter active (degrees @ crossover)
     - 62.6 @ 231 kHz
     - 70.3 @ 137 kHz
     - 53.9 @ 337 kHz
   * - PM, bypass closed (degrees @ crossover)
     - 66.7 @ 158 kHz
     - 67.9 @ 98 kHz
     - 61.4 @ 242 kHz
   * - PSR at 10 kHz, vout / vbg (dB)
     - 49.3 / 62.7
     - 43.3 / 48.4
     - 50.1 / 64.1
   * - Start-up settle / core (ms)
     - 0.75 / 0.57
     - 1.50 / 0.83
     - 0.54 / 0.39
   * - Supply current (µA)
     - 26.84
     -
     -

At fast_hot the multiplier gives 47.6 µV of the 57.2 µV and the core 31.8 µV, of which the
op-amp is 23.2 µV (its NMOS mirror load 15 µV each device). The core's spectrum at vbg is now
2.21 / 0.90 / 0.46 / 0.36 / 0.35 µV/√Hz at 10 Hz / 100 Hz / 1 kHz / 10 kHz / 31.6 kHz, against
11.9 / 3.87 / 1.27 / 0.62 / 0.55 before. The spot noise at 10 kHz still misses its limit of
100 nV/√Hz at fast_hot, where the multiplier alone gives about 110 nV/√Hz.

A rerun of the noise bench at tt with the multiplier as it stood at the end of this work gave
48.9 µV and 91.4 nV/√Hz at 10 kHz.

The trim steps by 2.7 mV per code, from 1.1894 V (code 000) to 1.2084 V (code 111), with
code 100 at 1.2002 V (scratch/core/trim.sp). The spread of 20 mismatch samples at tt
(``--samples 20``) fell from 0.548% to 0.457% σ/mean, because the 1:24 ratio lowers the gain
on the op-amp offset by more than the smaller units raise the mismatch of ΔVBE.
