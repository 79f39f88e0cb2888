Results
=======

Every figure here comes from the schematic: the transistor netlists of circuits/ with junction
areas and estimated wire loads, simulated in ngspice through ``signoff sim`` or ``signoff run`` on
the kit's models. The extracted multiplier has been simulated only in its own configuration (see
Multiplier layout, Sign-off), and the model is not built, so no figure here comes from either. The
circuits are those of commit 23583f6.

Sign-off corners
----------------

From one ``signoff run signoff/dolquietref.toml`` (SIGNOFF OPEN, the open rows being the model, the
logic bench and the flow). The operating-point benches drive byp low through the kit buffer, and
each printed the bypass level that it simulated (byp at a few nV at every corner, 1.62 to 1.98 V in
the bypass runs of loop_core and shift).

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - tt
     - slow_cold
     - fast_hot
   * - vout_v (dc)
     - 1.20039 V
     - 1.19416 V
     - 1.19520 V
   * - vn_int_uv, 10 Hz to 100 kHz (noise)
     - 48.8 µV
     - 43.9 µV
     - 56.9 µV
   * - vn_10k_nv (noise)
     - 91.8 nV/√Hz
     - 78.0 nV/√Hz
     - 113.4 nV/√Hz
   * - shift_mv (shift)
     - 0.160
     - 0.121
     - 0.230
   * - tc_ppm at 1.8 V (tc)
     - 36.5
     - 35.2
     - 38.7
   * - psr_10k_db, at vout (psr)
     - 54.1 dB
     - 46.4 dB
     - 55.0 dB
   * - psr_vbg_10k_db, at vbg (psr)
     - 62.1 dB
     - 48.9 dB
     - 64.1 dB
   * - idd_ua, filter active, 8 ms after power-up (idd)
     - 27.1 µA
     - not run
     - not run
   * - pm_filter_deg / pm_bypass_deg (loop_core)
     - 62.6 / 67.3
     - 70.4 / 71.9
     - 53.9 / 61.7
   * - pm_deg, CCII loop (loop_ccii)
     - 77.5 at 278 kHz
     - 74.0 at 132 kHz
     - 55.0 at 563 kHz
   * - pm_mult_deg, multiplier loop (loop_mult)
     - 61.4 at 66 kHz
     - 57.0 at 57 kHz
     - 67.5 at 75 kHz
   * - peaking_db (filter)
     - 0
     - 0
     - 0
   * - ceq_1k_nf / ceq_100k_nf (filter)
     - 2.15 / 0.115
     - 2.35 / 0.123
     - 1.95 / 0.118
   * - settle_ms / core_ms / bias_ms (startup)
     - 0.741 / 0.557 / 0.0067
     - 0.995 / 0.767 / 0.0056
     - 0.538 / 0.380 / 0.0064
   * - branch_min_na, smallest multiplier branch (dc)
     - 164
     - 113
     - 247
   * - saturation margin, OTA4 out+ source / cascode (dc)
     - 105 / 373 mV
     - 79 / 255 mV
     - 144 / 475 mV
   * - saturation margin, op-amp output load (dc)
     - 454 mV
     - 314 mV
     - 587 mV

spread_mc, the sigma over mean of vout over 20 mismatch samples with fixed seeds at tt, is 0.0040
against 0.00667. Mismatch was run at tt only, as the row asks. The supply current row holds at tt
alone; the dc bench's operating point draws 18.8 µA at slow_cold and 40.6 µA at fast_hot.

The noise figures leave out one known source. The 16 Mohm res_xhigh_po of the vref_y filter in
biasgen makes no thermal noise in ngspice (doc/failures/rfilter-xhigh-noise.rst), and a hand estimate
puts its share at about 2.5 µV from 10 Hz to 100 kHz, which added in quadrature moves 56.9 µV by
less than 0.1 µV. The noise is also an estimate for a circuit that is clocked during start-up only,
and .noise is run with the clock stopped and the bypass open.

The start-up transient is also the kick that would show an oscillation of the multiplier loop. Over
the last millisecond of the run (2.5 to 3.5 ms) vout moves by 0.1 µV peak to peak at tt, 2.8 µV at
slow_cold and 9.1 µV at fast_hot, a slow drift with no ringing.

Start-up run time
-----------------

The start-up bench (3.5 ms at reltol 1e-5 with the sequencer in d_cosim) took 84 s at tt, 94 s at
slow_cold and 80 s at fast_hot of wall-clock time, each through ``signoff sim ... startup --corner
CORNER --samples 0`` on a machine that was running other simulations at the same time. Each is well
within 5 minutes.

Re-enable with the supply up
----------------------------

``make reenable`` runs the start-up bench with en low at 1.5 ms, for 20 µs or for 1 ms, and times
the second enable (benches/outside, schematic).

.. list-table::
   :header-rows: 1

   * - en low for
     - corner
     - settle_ms
     - core_ms
     - bias_ms
   * - 20 µs
     - slow_cold
     - 0.305
     - 0.074
     - 0.0051
   * - 1 ms
     - slow_cold
     - 0.978
     - 0.750
     - 0.0056
   * - 20 µs
     - fast_hot
     - 0.278
     - 0.118
     - 0.0063
   * - 1 ms
     - fast_hot
     - 0.491
     - 0.334
     - 0.0064

The start-up circuit was re-armed in every case and the bias came back within 7 µs. After 20 µs the
output had barely moved, so it is within 1 mV again before the bypass reopens.

Corner crossings
----------------

``make crossings`` runs dc, loop_mult, loop_core and startup at the crossings that the ranges allow,
outside sign-off (benches/outside/crossings.toml, schematic).

.. list-table::
   :header-rows: 1

   * - Figure
     - fast_hot_low (ff, 1.62 V, 125 C)
     - slow_cold_passive_low (ss, 1.62 V, -40 C, R and C low)
     - fast_hot_passive_high (ff, 1.98 V, 125 C, R and C high)
   * - vout_v
     - 1.1949 V
     - 1.1944 V
     - 1.1927 V
   * - pm_mult_deg
     - 67.3
     - 58.0
     - 66.7
   * - pm_filter_deg / pm_bypass_deg
     - 55.3 / 62.6
     - 66.9 / 69.3
     - 58.0 / 64.3
   * - settle_ms / core_ms
     - 0.58 / 0.41
     - 0.56 / 0.42
     - 1.31 / 0.83
   * - OTA4 out+ margins, source / cascode
     - 138 / 122 mV
     - 90 / 238 mV
     - 126 / 506 mV
   * - branch_min_na
     - 238
     - 153
     - 186

Before the last change to the multiplier the fast_hot_low crossing failed: pm_mult_deg was -43.7,
OTA4's out+ cascode was 96 mV into triode and vout sat 4.8 mV above vbg. The cause and the fix are
in doc/attempts/fast_hot_low.rst. These crossings are recorded runs and not rows of the sign-off
configuration, which signoff/pending lists.

Not run
-------

Mismatch at slow_cold and fast_hot, the supply current at those corners as a row, noise, shift,
tc and psr at the crossings, and the reference's benches on the extracted multiplier have not been
run.
