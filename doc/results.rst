Results
=======

The figures of the sign-off corners come from the reference with its multiplier simulated from the
extracted layout (capmult, extracted by Magic with capacitance only, from the GDS that ``make
layout`` draws) and every other block from its schematic, that is its transistor netlist with
junction areas and estimated wire loads. The sign-off labels these rows "schematic", because most
blocks are schematics. Branch currents and device margins, and the runs outside sign-off, come from
the schematic of every block, multiplier included, because the extraction renames the multiplier's
devices. The sign-off figures are on the circuits of commit bb91802, and the runs outside sign-off
on the commit that each names.

Sign-off corners
----------------

From the ``signoff run signoff/dolquietref.toml`` of ``.ci/run`` on a clean clone of commit bb91802
on 2026-12-25, which ended SIGNOFF OPEN after 573 s of benches and 272 s of planted faults on
8 cores. Its one open row is ceq_ratio. The operating-point benches drive byp low through the kit
buffer and printed the bypass level that they simulated (a few nV to 1.4 µV at every corner, and
vdd in the bypass runs of loop_core and shift).

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - tt
     - slow_cold
     - fast_hot
     - fast_hot_low
   * - vout_v (dc)
     - 1.20362 V
     - 1.19763 V
     - 1.19930 V
     - 1.19905 V
   * - vbg_v (dc)
     - 1.20282 V
     - 1.19708 V
     - 1.19811 V
     - 1.19791 V
   * - vn_int_uv, 10 Hz to 100 kHz (noise)
     - 42.6 µV
     - 37.7 µV
     - 49.4 µV
     - 49.0 µV
   * - vn_10k_nv (noise)
     - 68.0 nV/√Hz
     - 58.6 nV/√Hz
     - 82.2 nV/√Hz
     - 82.5 nV/√Hz
   * - shift_mv (shift)
     - 0.91
     - 0.63
     - 1.35
     - 1.30
   * - tc_ppm at 1.8 V (tc)
     - 37.1
     - 35.3
     - 39.9
     - 39.9
   * - psr_10k_db, at vout (psr)
     - 58.2 dB
     - 48.7 dB
     - 59.5 dB
     - 50.0 dB
   * - psr_vbg_10k_db, at vbg (psr)
     - 61.9 dB
     - 46.0 dB
     - 63.4 dB
     - 62.6 dB
   * - idd_ua, filter active, settled (idd)
     - 35.0 µA
     - not run
     - not run
     - not run
   * - idd_op_ua, operating point (dc)
     - 35.0 µA
     - 24.7 µA
     - 51.6 µA
     - 49.5 µA
   * - pm_filter_deg / pm_bypass_deg (loop_core)
     - 59.0 / 66.4
     - 64.8 / 71.8
     - 51.0 / 59.2
     - 51.9 / 60.3
   * - pm_deg, CCII loop (loop_ccii)
     - 83.6 at 334 kHz
     - 85.1 at 111 kHz
     - 59.9 at 553 kHz
     - 75.7 at 459 kHz
   * - pm_mult_deg (loop_mult)
     - 93.2 at 50 kHz
     - 87.0 at 43 kHz
     - 102.8 at 53 kHz
     - 103.0 at 50 kHz
   * - peaking_db / rise_db (filter)
     - 0 / 0.07
     - 0 / 0.34
     - 0 / 0
     - 0 / 0
   * - ceq_1k_nf / ceq_100k_nf (filter)
     - 2.076 / −0.306
     - 2.289 / −0.308
     - 1.869 / −0.220
     - 1.894 / −0.243
   * - ceq_ratio (filter)
     - −0.147
     - −0.135
     - −0.118
     - −0.128
   * - settle_ms / core_ms / bias_ms (startup)
     - 0.293 / 0.119 / 0.0074
     - 0.349 / 0.164 / 0.0053
     - 1.071 / 0.090 / 0.0069
     - 1.071 / 0.092 / 0.0061
   * - pgood_ms / byp_fall_ms after en (startup)
     - 0.099 / 1.110
     - 0.163 / 1.180
     - 0.055 / 1.070
     - 0.057 / 1.070
   * - byp_cycles, pgood rise to byp fall (startup)
     - 101.12
     - 101.72
     - 101.49
     - 101.34
   * - spread_mc, sigma/mean of 20 samples (dc)
     - 0.00381
     - 0.00361
     - 0.00427
     - 0.00425
   * - pgood_frac, pgood over the supply (dc)
     - 0.977
     - 0.973
     - 0.979
     - 0.972
   * - pgood_mc, least pgood_frac of 30 samples (dc)
     - not run
     - not run
     - 0.979
     - 0.972

The supply current row holds at tt alone. spread_mc stays under 0.00667 at every corner, and the row
vout holds in every sample. pgood_mc holds pgood above 0.9 of the supply in every one of 30 mismatch
samples at fast_hot and fast_hot_low. On one core the dc bench took 26 s for the plain run at
fast_hot and about 5 s a mismatch sample (``signoff sim`` on commit 211a800), against its 30-minute
limit. In the same CI run ``signoff run signoff/margins.toml`` (SIGNOFF PASS, schematic) holds the
smallest multiplier branch at 100 nA or more in each of 20 mismatch samples at slow_cold: the lowest
is 109.3 nA and the highest 145.0 nA.

The multiplier's own configuration, ``signoff run signoff/capmult.toml`` in the same CI run, passed
DRC, LVS (324 devices and 9 ports), extraction and its C_eq row (2.078 nF at tt, 2.292 nF at
slow_cold, 1.872 nF at fast_hot on the extracted layout, window 1.6 to 2.8 nF) with SIGNOFF PASS,
and both of its faults were caught by LVS. The layout is described in the layout document.

The noise figures leave out one known source. The 16 Mohm res_xhigh_po of the vref_y filter in
biasgen makes no thermal noise in ngspice. Its share was computed from the schematic
(benches/outside/vref_y_noise.sp, ``make cases``, commit ced286b): the filter is 15.9 Mohm at tt,
18.3 Mohm at slow_cold and 13.5 Mohm at fast_hot, its pole sits at 155, 130 and 188 Hz, and its
4kTR noise passed to vout by the multiplier is 2.5 µV at tt, 2.2 µV at slow_cold and 2.9 µV at
fast_hot from 10 Hz to 100 kHz. Added in quadrature it raises the noise figures by less than
0.1 µV. The noise is also an estimate for a circuit that is clocked during start-up only, and
.noise is run with the clock stopped and the bypass open.

The multiplier's own C_eq falls above its chain pole near 45 kHz and is negative at 100 kHz, so
ceq_ratio is missed at every corner (the attempts on the chain bandwidth). The response from vbg to
vout still falls without a rise of more than 0.34 dB.

Start-up variants and the sequencer
-----------------------------------

The same sign-off run holds four variants of start-up at every locked corner, with the sequencer
acting through d_cosim and a digital 100 kHz bench clock gated by clk_req. settle_ms is timed from
the start of the supply ramp for the two en variants, from the return of the supply in the dip and
from the supply reaching 1.62 V on the 2.5 ms ramp, to vout within 1 mV of its final value.
byp_cycles is the time from the last rise of pgood to the next fall of byp, in clock cycles, both at
the sequencer's input threshold.

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - tt
     - slow_cold
     - fast_hot
     - fast_hot_low
   * - settle_ms, en tied to the supply (startup_en_supply)
     - 0.302
     - 0.358
     - 1.081
     - 1.081
   * - settle_ms, en high 20 µs before the supply (startup_en_early)
     - 0.302
     - 0.358
     - 1.081
     - 1.081
   * - settle_ms, 50 µs dip to 1.0 V / 0.5 V after byp fell (startup_dip)
     - 0.144 / 0.205
     - 0.147 / 0.227
     - 1.031 / 1.051
     - 1.030 / 1.050
   * - byp_cycles, en_supply / en_early
     - 101.15 / 101.19
     - 101.82 / 101.92
     - 101.78 / 101.77
     - 101.56 / 101.52
   * - byp_cycles, dip to 1.0 V / 0.5 V
     - 101.59 / 101.44
     - 101.05 / 101.52
     - 101.80 / 101.34
     - 101.87 / 101.25
   * - pgood_core_down_v, dip to 0.5 V (startup_dip)
     - 0.044 V
     - 0.005 V
     - 0.0002 V
     - 0.0001 V

pgood rose once in every start-up and never fell, with top at 1.2349 to 1.2410 V at its rise. In the
dip it fell once and rose once, and while top was below 1.1 V it stayed below 0.25 µV in the dip to
1.0 V. The byp_cycles rows hold the hold at 101 to 102.1 cycles, because byp falls on the 102nd
rising clock edge after the sequencer's reset is released.

When byp falls in the startup bench, vout moves by the shift row's figure toward its final value,
at most 1.30 mV at fast_hot, and then stays within that of its final value. At fast_hot and
fast_hot_low that step is above 1 mV, so settle_ms there ends about 1 µs after the fall of byp.

On a 2.5 ms supply ramp with en tied to the supply (startup_slow_ramp):

.. list-table::
   :header-rows: 1

   * - Corner
     - pgood rises / falls
     - Supply at the pgood rise
     - byp_cycles
     - settle_ms from 1.62 V of supply
   * - tt
     - 1 / 0
     - 1.454 V
     - 101.05
     - 0
   * - slow_cold
     - 1 / 0
     - 1.459 V
     - 101.89
     - 0.039
   * - fast_hot
     - 1 / 0
     - 1.432 V
     - 101.18
     - 0.775
   * - fast_hot_low
     - 1 / 0
     - 1.432 V
     - 101.96
     - 0.730

A settle_ms of 0 means that vout was already within 1 mV of its final value when the supply reached
1.62 V. These are rows of the project's own, because no row of the specification applies to slow
ramps.

Noise and error model
---------------------

From the model bench of the same sign-off run, which characterises its blocks at each corner
(model/characterise.py). Figures marked model come from the equations in
model/dolquietref_model.py, and the transistors' figure from .noise on the whole reference with the
multiplier extracted.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - fast_hot_low
   * - noise 10 Hz to 100 kHz, transistors / model without the body
     - 42.58 / 42.59 µV
     - 37.65 / 37.66 µV
     - 49.34 / 49.34 µV
     - 49.04 / 49.04 µV
   * - noise_error_db
     - 0.0027
     - 0.0037
     - 0.0012
     - 0.0006
   * - model budget, core and op-amp
     - 20.2 µV
     - 19.2 µV
     - 21.6 µV
     - 21.6 µV
   * - model budget, bias generator
     - 6.5 µV
     - 6.6 µV
     - 6.6 µV
     - 6.7 µV
   * - model budget, multiplier voltage noise at X
     - 11.4 µV
     - 9.9 µV
     - 12.5 µV
     - 12.1 µV
   * - model budget, multiplier current noise
     - 35.1 µV
     - 30.1 µV
     - 42.0 µV
     - 41.7 µV
   * - model budget, filter resistor
     - 1.1 µV
     - 1.0 µV
     - 1.3 µV
     - 1.3 µV
   * - model budget, vref_y filter body (silent in ngspice)
     - 2.5 µV
     - 2.2 µV
     - 2.9 µV
     - 2.9 µV
   * - noise_lf_uv, 0.1 to 10 Hz (model, stretch row)
     - 26.0 µV
     - 23.6 µV
     - 29.2 µV
     - 28.9 µV
   * - spread_pct, 3 sigma plus the mean shift (model)
     - 1.19%
     - 1.09%
     - 1.42%
     - 1.41%
   * - 3 sigma terms, op-amp / core ratios / multiplier
     - 0.55 / 0.49 / 0.84%
     - 0.56 / 0.39 / 0.78%
     - 0.55 / 0.68 / 0.97%
     - 0.55 / 0.68 / 0.96%
   * - offset gain of the core
     - 7.37
     - 7.32
     - 7.43
     - 7.42
   * - shift_mult_mv (model) / shift_mv (shift bench)
     - 0.909 / 0.909
     - 0.634 / 0.634
     - 1.356 / 1.349
     - 1.302 / 1.296
   * - DC resistance at vout, R plus the core's source
     - 90.8 kΩ
     - 97.6 kΩ
     - 84.7 kΩ
     - 84.8 kΩ

The model agrees with the transistors to 0.004 dB, because the blocks are linear about one operating
point and interact only through vbg and vout, which the Thevenin and Norton forms hold. The budget's
totals are root sums of squares. The body of the vref_y filter is 16.0 Mohm at tt, 18.4 at slow_cold
and 13.6 at fast_hot in the model's runs, and it adds less than 0.1 µV to the total. The
multiplier's current noise dominates above the filter corner and the multiplier's flicker below 10
Hz (``make noise-devices``, schematic, before the multiplier's imbalance revision), so the stretch
row noise_lf is missed by 4.7 to 5.8 times. The transistor row spread_mc (σ/mean 0.0036 to 0.0043
over 20 samples) is 1.08 to 1.28% as 3 sigma, within 0.15 percentage points of the model's spread.
The planted fault with the op-amp's input pair at a tenth of its area fails the spread row in the
same run.

Sequencer logic and flow
------------------------

From the same sign-off run. The testbench (logic/tb/dolquietref_seq_tb.sv, Icarus) made 21587
checks with no failure. It checks byp and clk_req in every case: byp high while en or pgood is low,
the fall of byp on exactly the 102nd clock edge after the reset is released for HOLD_CYCLES of 100
and of 5, en falling in mid-count and rising again, en pulses shorter than a clock period, pgood
falling after byp has fallen, the clock stopped before and after byp falls, en toggled while the
clock is stopped, and the clock gated by clk_req. The reset test starts every case from
unknown registers and found no unknown byp in 539 samples each for en low at power-up, en tied to
the supply and en high before the first clock edge, with pgood low at power-up as the macro makes
it. With en and pgood both high before the first clock edge, byp stays unknown through the run
(539 of 539 samples), because no reset event reaches the registers. That case is a listed miss in
signoff/pending.

The stock flow for sky130hd (flow/run.sh) placed and routed the sequencer (10 registers, 40 logic
and clock cells and 30 taps, 582 µm² of cells on a 60 × 60 µm die) with no violation. With the clock
at 10 ns and a 5% derate, the worst slacks are 3.629 ns setup and 0.705 ns hold at ss_n40C_1v60,
and 5.212 ns setup and 0.211 ns hold at ff_n40C_1v95.

Faults
------

The sign-off run caught its three planted faults: the op-amp's inputs swapped (vout), the op-amp's
input pair at a tenth of its area (spread) and the hold counter one cycle short (logic_failures).
``signoff run signoff/capmult.toml`` caught the two faults of the drawn multiplier by LVS.

Start-up
--------

While the bypass is closed the multiplier's output is parted from vout, because the vout edge of
start-up drives X out of the conveyor's range and rails the chain until X recovers, about 0.8 ms
at slow_cold. Before that change the chain loaded vbg through the bypass, and start_core was
1.013 ms at slow_cold on the extracted multiplier. The bypass now opens with vbg settled. Before the
hold counted from pgood, the bypass opened at slow_cold while X was still recovering, vout dipped
24 mV and settled 2.13 ms after enable (commit 8ed9399). The hold now starts from pgood, X is back
when the bypass opens, and the output settles within 0.29 to 1.07 ms of enable.

vbg goes below ground for under a microsecond when en rises: to −0.28 V at slow_cold, −0.19 V at
tt and −0.09 V at fast_hot (benches/outside/startup_probe.sp, ``make cases``, commit ced286b).
When en releases the start-up kick, the kick driver pulls the op-amp's first-stage output down,
and the Miller capacitor carries that edge onto top while the output device turns off and the
output stage is not yet biased. vbg follows top through the divider. The pnp emitters stay
reverse biased (emitter down to −0.50 V with the base at ground). The drain junction of the
op-amp output device on top is forward biased by up to 0.33 V but carries at most 0.16 nA at tt,
1.6 pA at slow_cold and 24 nA at fast_hot, so no junction conducts significantly.

Re-enable with the supply up
----------------------------

``make reenable`` runs the start-up bench with en low at 1.5 ms, for 20 µs or for 1 ms, and times
the second enable (benches/outside, schematic, commit ced286b).

.. list-table::
   :header-rows: 1

   * - en low for
     - corner
     - settle_ms
     - core_ms
     - bias_ms
   * - 20 µs
     - slow_cold
     - 0.391
     - 0.106
     - 0.0108
   * - 1 ms
     - slow_cold
     - 1.733
     - 0.935
     - 0.0052
   * - 20 µs
     - fast_hot
     - 0.166
     - 0.066
     - 0.0058
   * - 1 ms
     - fast_hot
     - 0.455
     - 0.083
     - 0.0068

The start-up circuit was re-armed in every case, and the bias came back within 11 µs. The output
does not hold its level while en is low, because the bypass closes and the core is off. In 20 µs
vout falls to 0.85 V at slow_cold, 0.72 V at tt and 0.54 V at fast_hot (startup_probe, the same
stimulus), and it is back within 1 mV before the bypass reopens, as the table shows. These runs
predate the parting of the multiplier's output during the bypass.

Flicker exponent of the small pnp
---------------------------------

The kit gives the 0.68 µm pnp unit an af of 1.607 and the 3.4 µm unit 1.30 with the same kf.
benches/outside/noise_af.sp sets af to 1.30 on all 100 units of Q1 and Q2 and repeats the noise
bench (``make cases``, schematic, commit ced286b).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - vn_int_uv, kit af
     - 48.4 µV
     - 42.2 µV
     - 57.0 µV
   * - vn_int_uv, af 1.30
     - 61.8 µV
     - 59.7 µV
     - 66.3 µV
   * - pnp flicker share at vout, kit af and af 1.30
     - 2.6, 38.5 µV
     - 2.9, 42.2 µV
     - 2.3, 33.8 µV
   * - vn_10k_nv, af 1.30
     - 72.0 nV/√Hz
     - 61.5 nV/√Hz
     - 88.1 nV/√Hz

With the lower exponent the integrated noise still meets 80 µV at every corner.

Supply paths at fast_hot_low
----------------------------

benches/outside/psr_paths.sp rebuilds the supply-to-current gain of each branch into Z, X and v4
from the operating-point conductances. The attempts on supply rejection give the path that it
found and the fix. On the final circuit at fast_hot_low the pair and load branches of OTA1 and
OTA2 move by 25 to 27 nA/V, nearly in phase opposition, and psr_10k_db is 51.0 dB in that run
(``make cases``, schematic, commit ced286b).

Corner crossings
----------------

``make crossings`` runs every bench's shortest form at the crossings that the ranges allow,
outside sign-off (benches/outside/crossings.toml, schematic, circuits of commit 6c6a1b2, before
the multiplier's output was parted during the bypass). fast_hot_low is now a locked corner. The
start-up bench was run again at each crossing on commit 8ed9399, and once more with the power-good
and the gated sequencer on commit afa7003.

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - slow_cold_passive_low
     - fast_hot_passive_high
     - slow_hot
     - fast_cold
   * - vout_v (dc)
     - 1.1974 V
     - 1.1962 V
     - 1.1980 V
     - 1.1956 V
   * - vn_int_uv / vn_10k_nv (noise)
     - 43.5 / 67.9
     - 56.1 / 79.6
     - 53.8 / 80.3
     - 45.3 / 67.0
   * - shift_mv (shift)
     - 0.30
     - 0.63
     - 0.59
     - 0.35
   * - psr_10k_db (psr)
     - 43.3 dB
     - 59.0 dB
     - 50.8 dB
     - 59.9 dB
   * - pm_filter_deg / pm_bypass_deg (loop_core)
     - 60.5 / 68.0
     - 55.7 / 62.6
     - 57.1 / 64.2
     - 58.8 / 66.2
   * - pm_deg (loop_ccii)
     - 85.7
     - 58.8
     - 87.5
     - 62.9
   * - pm_mult_deg (loop_mult)
     - 103.9
     - 92.8
     - 93.2
     - 101.3
   * - peaking_db / rise_db (filter)
     - 0 / 0
     - 0 / 0.007
     - 0 / 0
     - 0 / 0
   * - ceq_1k_nf / ceq_ratio (filter)
     - 1.788 / −0.126
     - 2.264 / −0.129
     - 2.275 / −0.129
     - 1.771 / −0.106
   * - branch_min_na (dc)
     - 183
     - 223
     - 209
     - 193
   * - OTA1 pair / tail margin (dc)
     - 110 / 46 mV
     - 486 / 102 mV
     - 154 / 74 mV
     - 455 / 66 mV
   * - OTA4 out+ source / cascode margin (dc)
     - 98 / 222 mV
     - 138 / 486 mV
     - 136 / 126 mV
     - 98 / 584 mV
   * - X sink margin (dc)
     - 78 mV
     - 38 mV
     - 90 mV
     - 43 mV
   * - settle_ms / core_ms, before the output was parted (startup)
     - 0.724 / 0.532
     - 2.162 / 1.013
     - 1.120 / 0.730
     - 0.783 / 0.599
   * - settle_ms / core_ms, with the output parted (startup)
     - 0.576 / 0.116
     - 1.832 / 0.109
     - 0.778 / 0.113
     - 0.637 / 0.104
   * - settle_ms / core_ms, hold counted from pgood (startup, commit afa7003)
     - 0.576 / 0.116
     - 1.076 / 0.109
     - 0.778 / 0.113
     - 0.637 / 0.104
   * - pgood_ms / byp_cycles / pgood rises and falls (startup, commit afa7003)
     - 0.110 / 101.25 / 1, 0
     - 0.074 / 101.80 / 1, 0
     - 0.089 / 101.36 / 1, 0
     - 0.095 / 101.75 / 1, 0

At fast_hot_passive_high, core_ms was 1.013 ms, over the 1 ms of the row start_core, before the
multiplier's output was parted during the bypass. Every other figure meets its row at every
crossing, except ceq_ratio, which misses everywhere. These crossings are recorded runs and not
rows of the sign-off, which signoff/pending lists.

Not run
-------

Mismatch at the crossings, the supply current at other corners as a row, tc at the crossings,
and the flicker, body-noise and start-up cases on the extracted multiplier have not been run. The
benches other than startup have not been run at the crossings since commit 6c6a1b2, and the start-up
variants (en tied to the supply, en before the supply, the dip) not at all there. The recorded
cases of ``make cases`` and ``make reenable`` predate the power-good. The supply current with en low
was not simulated. The model runs at the four locked corners only.

Mismatch records of the revised multiplier
------------------------------------------

Runs outside sign-off on commit 94a2f52 with the multiplier extracted, each with 20 samples a
seed (``make spread``, ``make shift-samples``, ``make model-samples``). The multiplier's term is
the σ of vout − vbg. Before the revision (commit b1cfe56, the same runs) it was 3.77, 3.58, 4.12
and 4.14 mV at tt, slow_cold, fast_hot and fast_hot_low.

.. list-table::
   :header-rows: 1

   * - Figure (60 samples, seeds 10001 to 30020)
     - tt
     - slow_cold
     - fast_hot
     - fast_hot_low
   * - σ/mean of vout (%)
     - 0.409
     - 0.399
     - 0.443
     - 0.441
   * - 3σ plus mean shift (%, spread row at most 2)
     - 1.30
     - 1.26
     - 1.42
     - 1.41
   * - multiplier term, σ of vout − vbg (mV, aim 3.5)
     - 2.46
     - 2.29
     - 2.78
     - 2.75
   * - bypass step, 20 samples, min to max (mV)
     - 0.04 to 8.49
     - 0.25 to 7.49
     - 0.11 to 9.99
     - 0.05 to 9.77
   * - samples of the step above 3 mV
     - 6
     - 6
     - 7
     - 7

The model's multiplier term at tt, over 120 seeds of the multiplier alone, is 2.83 mV of vout − vbg
(its current times R), against 2.62 mV over 120 samples of the reference (seeds 10001 to 60020),
8% apart. Over 60 seeds it was 24% apart, which the further seeds showed to be the sampling error
of a 60-sample σ, so the model was not changed. The other corners were compared on 60 samples only.
Start-up with 20 samples at slow_cold (benches/outside/mismatch.toml) settles in 0.35 to 1.89 ms,
the slowest being the sample with the largest step, and X − vref_y before byp falls is 8.9 to
11.3 mV.

The noise by device (``make noise-devices``, schematic, before the revision of the multiplier)
gave 84% of the power from 10 Hz to 100 kHz at fast_hot and 85% from 0.1 to 10 Hz at tt to the
multiplier, led by OTA3 and OTA1, with the core's op-amp at 13 to 14%. It was not run again on
the revised multiplier.
