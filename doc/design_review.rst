Design review
=============

The plan of the reference was reviewed before design work by readers who had only the requirements
and the plan. They worked concrete cases through it by reading and arithmetic and ran no simulation.
A second reading of the plan added case R1. The table keeps each fault that was shown, its fix, and
the bench or run that covers it. The figures that cover a case are in the results table of the
README and in doc/results.rst.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 14

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR1
     - With the base capacitor from X to ground, the multiplier loop gain above 500 kHz is
       C_eq/C_p times the chain response, and the loop oscillates near 3 MHz. AC peaking and
       .noise still return finite figures for such a circuit.
     - serious
     - C runs from vout to X, with X a virtual ground at vref_y, so the loop gain is
       M·K·H·C/(C + C_hf + C_p). One dominant chain pole, the others above twice the crossover,
       and a MOS capacitor C_hf at vout.
     - loop_mult (pm_mult), startup transient
   * - DR2
     - The Z copies of the CCII did not see the X stage's drain voltage, which gives about 2 nA of
       Z imbalance (2.8 mV of shift) that moves with the supply.
     - serious
     - X, Z and the OTA nodes sit at one level near vref_y, and the Z copies are cascoded.
     - shift
   * - DR3
     - At slow_cold only 0.38 V is left above vout, and OTA4's out+ source at low gm/ID falls into
       triode, which costs shift and supply rejection.
     - serious
     - Every PMOS above vout runs at gm/ID of 15 or more with a low-voltage cascode bias.
     - psr, shift, dc (saturation margin)
   * - DR4
     - The CCII cannot reach a 1 MHz follower bandwidth with 100 pF on X and about 100 nA in its X
       stage.
     - serious
     - The chain's dominant pole is placed on purpose, and the X terminal against C is judged as a
       loop of its own.
     - loop_ccii (pm_ccii), filter (C_eq at 1 kHz and 100 kHz)
   * - DR5
     - A VBE of 0.82 V at -40 C with R2/R1 set at 27 C puts vbg at 1.247 V at slow_cold.
     - serious
     - VBE taken from the kit's sweep (build/gmid/CORNER/pnp_vbe.csv), vbg flat to first order,
       headroom checked at vbg up to 1.236 V.
     - vout, tc
   * - DR6
     - A constant-gm bias scales currents as T/R, so 100 nA branches fall to 65 nA at slow_cold.
     - serious
     - The smallest branches carry about 155 nA at tt, imbalance is budgeted in nanoamperes at the
       Z node, and source degeneration keeps gm down.
     - dc (smallest branch), shift, spread_mc
   * - DR7
     - A fully differential OTA4 whose out+ carries one half-circuit current gives M = 2 and
       C_eq = 1 nF.
     - moderate
     - M and K are transconductance ratios, set for the out+ current that reaches vout.
     - filter (C_eq)
   * - DR8
     - At reltol 1e-3 the solver tolerance on 1.2 V is wider than the 1 mV settling band.
     - serious
     - startup and shift run at reltol 1e-5 or tighter, and the bench clock stops once byp has
       fallen.
     - startup, shift, recorded run times
   * - DR9
     - .op, .dc, .ac and .noise are solved before any clock edge, so a bench that keeps the
       sequencer simulates the bypass closed or half on.
     - moderate
     - Only the start-up bench runs the sequencer. Every operating-point bench drives byp low
       through the kit buffer and prints the level it simulated.
     - every operating-point bench prints byp
   * - DR10
     - If the start-up circuit disarms after the first supply ramp, a re-enable with the supply up
       may leave the bias at zero.
     - moderate
     - The start-up circuit is gated by en and re-armed while en is low.
     - ``make reenable``
   * - DR11
     - Leakage and supply current into X and the Z node are multiplied by M·K, but were booked only
       at vout.
     - moderate
     - Budget lines for leakage at X and Z and for supply current into Z.
     - shift at fast_hot, psr
   * - DR12
     - The mismatch margin vanishes at fast_hot once the scatter of a 20-sample estimate is
       counted.
     - moderate
     - Sigma at most 0.49% of vout at every corner.
     - spread_mc
   * - DR13
     - pfet_01v8_lvt has an A_VT of 10.9 mV·um, so the op-amp input pair needs about 2000 um² a
       device for 0.3 mV, which the core's noise gain of about 12 turns into 3.6 mV.
     - moderate
     - Stated in the plan. A larger N lowers the offset gain.
     - spread_mc
   * - R1
     - The multiplier loop's lowest crossover is near 750 kHz, so the CCII path must reach about
       1.5 MHz. With an X stage of 155 nA the X terminal's inductance resonates with the 100 pF
       near 450 kHz, below the crossover, and the margins fail.
     - serious
     - The CCII drives its X and Z sink gates through an NMOS follower, so the first stage sees a
       small load, and 3 kohm of res_high_po in series with C damps the X terminal. The chain's
       dominant pole sits at the Z node near 15 kHz instead of 150 to 250 kHz, which puts the
       multiplier loop's crossover near 60 to 80 kHz, well below the X resonance. C_eq falls above
       that pole, which the noise bench covers.
     - loop_ccii (pm_ccii), loop_mult (pm_mult), filter
