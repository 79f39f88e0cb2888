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

Review of the first cut
-----------------------

The first cut changed the plan in eight places. It was read against the netlists as built, with
the recorded figures, and its benches were run at corners, crossings and supply and enable
sequences that the first cut had not made. The cases below were found that way.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 14

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR14
     - The chain's dominant pole sat at Z near 15 kHz, so C_eq fell from 2.15 nF at 1 kHz to
       0.115 nF at 100 kHz, and vout/vbg rose by 4 dB near the multiplier loop's 70 kHz
       crossover. The specification asks the chain to hold its gain to 100 kHz.
     - serious
     - Three attempts did not hold C_eq at 100 kHz to 0.7 of its 1 kHz value. The X terminal of
       the CCII, degenerated for noise, bounds the ratio near 0.5 even with an ideal chain. The
       kept multiplier has 0.95 nF of C_hf, so vout/vbg falls without a rise. The row is listed
       as unmet with its best figure.
     - filter (ceq_ratio, rise_db), loop_mult, the attempts on the chain bandwidth
   * - DR15
     - psr_10k_db was 36.0 dB at ff, 1.62 V and 125 C.
     - serious
     - The cause was OTA1 and OTA2, whose diode-side pair devices had 5 mV of drain margin there
       because vcm rose with a PTAT tail room. The vcm tail resistor is shorter and the OTA load
       mirrors shorter, and fast_hot_low is a locked corner.
     - psr at fast_hot_low, dc (margins), psr_paths outside sign-off
   * - DR16
     - Under mismatch the smallest multiplier branch fell to 88 nA at slow_cold.
     - moderate
     - Bias units of 200 nA in place of 167 nA, larger units, repeated copies of the multiplier
       bias device.
     - branch_min (dc, 20 samples at slow_cold)
   * - DR17
     - OTA4 folds both halves onto out+, so the mismatch of its PMOS mirrors reaches vout.
     - moderate
     - The single output stays, because a grounded capacitor needs one, and is written in the
       README as a departure. The loads and copies are 40/2 at the same W/L, twice the area.
     - spread_mc at the four locked corners, shift
   * - DR18
     - The 16 Mohm res_xhigh_po of the vref_y filter makes no thermal noise in ngspice.
     - moderate
     - Its share is computed from the simulated R, C and transfer to vout and stated with every
       noise figure.
     - vref_y_noise outside sign-off, the noise figures in the results
   * - DR19
     - The noise margin rests on the flicker exponent of the small pnp unit (af 1.61 against
       1.30 for the large unit).
     - moderate
     - One noise run with af 1.30 on the small unit, recorded.
     - noise_af outside sign-off
   * - DR20
     - The crossings left out loop_ccii, psr, shift and noise, and two crossings.
     - moderate
     - ``make crossings`` runs every bench's shortest form at four crossings, recorded with the
       results.
     - ``make crossings``
   * - DR21
     - The results said that vout had barely moved after 20 us with en low. It falls to about
       0.15 V.
     - moderate
     - Corrected from the waveform.
     - ``make reenable``, startup_probe outside sign-off
   * - DR22
     - The sequencer has no defined state at power-up unless en is low at a clock edge, so with
       en tied to the supply the bypass may never open, or open at once.
     - serious
     - The sequencer runs only while en and pgood are both high, so every power-up starts it
       from reset, and pgood comes from the core (DR27). With en tied to the supply, and with en
       high 20 us before the supply, byp fell 101.1 to 101.9 clock cycles after pgood rose, and
       vout was within 1 mV of its final value 0.54 to 1.16 ms after the start of the ramp.
     - startup_en_supply and startup_en_early at the four locked corners, schematic
   * - DR23
     - The start-up bench gates its clock with byp, so a run in which byp never falls still
       meets the settling row.
     - serious
     - The bench clock runs from time 0 through 1 kohm and 2 pF with 30 ns edges, for a fixed
       count of cycles that ends 25 to 35 cycles after the latest expected fall of byp. Each
       start-up bench prints byp_cycles, the clock cycles from the last rise of pgood to the
       next fall of byp at the sequencer's input threshold, and a run in which byp does not fall
       fails its measure. byp falls on the 102nd rising clock edge after the reset is released,
       so byp_cycles lies between 101 and 102. The runs gave 101.1 to 101.9.
     - byp_cycles of startup and its four variants at the four locked corners, schematic
   * - DR24
     - The chain's pole is Gm1 against about 2 to 2.7 pF of gates at Z, so it cannot reach 150 kHz
       as built.
     - serious
     - The Z node was sized first: the Z capacitor is one 26/26 MIM, the OTA load mirrors are
       8/10. The pole sits near 45 kHz, kept for the spread budget.
     - filter, noise, spread_mc
   * - DR25
     - A faster chain takes damping out of the X terminal.
     - serious
     - loop_ccii and loop_mult were run at fast_hot and fast_hot_low with every change of the
       chain, and the MIM bypass of the sinks was sized for the X loop at fast_hot.
     - loop_ccii, loop_mult at the four locked corners
   * - DR26
     - More C_hf uses up the start_core margin at slow_cold.
     - moderate
     - startup at slow_cold was run with each C_hf. The op-amp's output load was raised to
       16 uA. The multiplier still saturates while the bypass is closed, which a failure note
       records.
     - startup at slow_cold
   * - DR27
     - A power-good from the bias generator comes up far below the core's minimum supply.
     - moderate
     - pgood needs the start-up detector released and the gate of the op-amp's second stage at
       its working level for 7 to 30 us, through a Schmitt trigger. A Schmitt trigger on the
       detector alone rose about 1 us after en with the op-amp still railed, and stayed high in
       a supply dip, as the failure note on power-good from the start-up detector alone
       records. pgood now rises once, 54 to 159 us after en, with top within 1.2 mV of its
       final value. On a 2.5 ms supply ramp with en tied to the supply, pgood rose for good at
       1.30 to 1.37 V of supply, and byp fell 101.2 to 101.7 cycles later. At slow_cold the core
       first held top near 1.2 V for about 30 us at 1.27 V and then lost it, so pgood rose and
       fell once before. There the bypass opened 0.62 ms after the supply was up, vout dipped
       by 32 mV, and it settled 4.63 ms after the start of the ramp.
     - startup, startup_en_supply and startup_slow_ramp at the four locked corners, schematic
   * - DR28
     - With a clock that runs only during start-up, a power-good reset after byp has fallen
       closes the bypass for good.
     - moderate
     - pgood falls whenever the op-amp rails, so a supply dip resets the sequencer and closes
       the bypass, and a new hold of 100 cycles opens it once the core regulates again. This
       needs clk to run whenever en is high, as the datasheet's pin table states. With the
       supply at 1.0 V for 50 us after byp had fallen, pgood fell once and rose once, byp fell
       101.1 to 101.8 cycles after, and vout was within 1 mV of its final value 0.13 to
       0.16 ms after the supply returned.
     - startup_dip at the four locked corners, schematic
   * - DR29
     - The first named cause of DR15, the Z source cascode, is too weak to explain 36 dB.
     - moderate
     - The path was found by block supplies and by the branch currents into Z, X and v4 before
       anything was mended (DR15).
     - psr_paths outside sign-off

Review of the later revisions
-----------------------------

The revisions made after the review of the first cut were reviewed in the same way: the multiplier
as built (0.95 nF of C_hf, a chain pole near 45 kHz, MIM bypass of the conveyor sinks, bias units
of 200 nA, the base capacitor port, the multiplier's output parted from vout while the bypass is
closed), power-good and the gated sequencer, and the noise and error model. The review read the
requirements, the plan and the netlists, and ran simulations of its own on the schematic (one on
the extracted multiplier). Two snapshots were read, the power-good first taken from the start-up
detector alone and the one built now.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 14

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR30
     - A power-good taken from the start-up detector alone rises before the core regulates and
       does not fall in a brown-out. On a 5 ms supply ramp at slow_cold with en tied to the
       supply it rose at 0.82 V of supply, and byp fell at 1.15 V with vbg 121 mV low. In a
       50 µs dip to 1.0 V top stayed at 0.98 V or more, so the detector stayed released and the
       sequencer was not reset.
     - serious
     - pgood also needs the op-amp's second-stage gate at its working level, held for 7 to
       30 µs (the failure note on power-good from the start-up detector alone). On the same ramp
       byp then fell at 1.62 V of supply with vbg within 0.7 mV, and in the dip pgood fell and
       the bypass closed.
     - startup_en_supply, startup_dip at the four locked corners
   * - DR31
     - On a 5 ms ramp at slow_cold the built power-good first rose at 1.235 V of supply with top
       53 mV low. The core then lost regulation at about 1.26 V, pgood fell and rose again at
       1.34 V. The hold came out right only because the collapse reset it. The 2.5 ms ramp at
       slow_cold shows the same single extra rise and fall.
     - minor
     - Not changed. The specification's ramp is 10 µs, on which pgood rises once at every locked
       corner. A supply condition with hysteresis (a divided vdd against vbg, tripping near
       1.5 V) would remove the early rise. Mended later with DR41, by a supply condition on pgood.
     - startup_slow_ramp in sign-off
   * - DR32
     - The bypass can open while X is still far from vref_y, and vout then dips. On a slow ramp
       X follows vout and recovers at 0.45 to 0.5 V/ms only once the supply is above about
       1.5 V. On the 5 ms ramp X was at 1.033 V against 0.682 V when byp fell, vout dropped
       34 mV and was within 1 mV 1.7 ms later. With the 10 µs ramp at slow_cold on the extracted
       multiplier X is back only 30 µs before byp falls, and vout dips 24 mV after it.
     - moderate
     - Not changed in this revision. With the hold counted from pgood the bypass opens about
       0.16 ms later at slow_cold, X is back by then, and after byp falls vout stays within 0.9 mV
       of its final value at every locked corner (startup settles in 1.15 ms at slow_cold). On a
       2.5 ms ramp at slow_cold vout still dips 32 mV after the bypass opens. Holding X at vref_y
       with a switch while byp is high, as the vref_y filter is shorted, would restart the
       multiplier at rest, but X lies inside the drawn multiplier, so the switch changes the
       layout. Mended later with DR41, by a hold of X in the filter block.
     - startup at the four locked corners, startup_slow_ramp in sign-off
   * - DR33
     - The model's shift and spread multiplied the multiplier's current by R alone. The DC
       resistance at vout also holds the source resistance of vbg's divider tap, 90.8 kΩ in all
       at tt, 97.6 kΩ at slow_cold and 84.8 kΩ at fast_hot. The model's shift was 12 to 14%
       below the shift row, and the multiplier's share of the spread low by the same factor. The
       mean shift of the multiplier was left out of the spread.
     - moderate
     - The model takes R plus the core's source impedance at 0.1 Hz from its block runs, and
       adds the mean shift in one sense. shift_mult_mv then agrees with the shift bench to 1%.
     - model at the four locked corners, tests of the model's arithmetic
   * - DR34
     - The model's agreement with the transistors could not fail. vout/vbg, Z_out and the core's
       spectra came from the same run of the whole reference as the total that they were
       compared with.
     - moderate
     - The core is now a Thevenin source from a run of the core alone (its noise and impedance at
       vbg), the multiplier a Norton source from a run of the multiplier alone (its noise current
       and admittance at vout, C_hf and the load included), and R a DC run of the filter block.
       The run of the whole reference only gives the total that the model is compared with. A
       test removes the multiplier's admittance and must see more than 1.5 dB.
     - model_noise at the four locked corners, tests of the model's arithmetic

The review found no fault in the sequencer's RTL and benches (read, not simulated), in pulses on
pgood at power-up (pgood started low in every ramp), in an in-range supply step from 1.62 to
1.98 V and back (pgood stayed high, vout moved under 1 mV), in the charge and leakage of the
parting PMOS, in the series resistance of C_hf, or in the margins of the conveyor's sinks and the
200 nA bias units. The start-up bench with its clock run to the end of the run did not finish
within its limit at slow_cold, which the fixed count of clock cycles now prevents.

Review of the built reference
-----------------------------

The reference as it stood with every locked row met at the four locked corners (the multiplier
extracted, the model, the sequencer and the datasheet) was read against its netlists and figures,
with a clean-clone CI run and runs of its own outside the project: mismatch at further corners,
every short bench at six crossings, the eight trim codes, the noise of every device, supply
rejection over frequency, and supply and enable sequences. Every crossing held. The plan's
section beyond the binding rows was then read against the netlists by arithmetic, which added
DR41, DR45 and DR48.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 14

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR35
     - The datasheet gave the shift row (0.88 mV, without mismatch) as the step of vout when byp
       falls. With 20 mismatch samples at fast_hot the step was 0.9 to 11.6 mV, above 3 mV in 8
       samples, so an ADC that takes vout as ready 0.2 ms after byp falls is still about 5 mV off.
     - serious
     - The imbalance is cut (DR36). The README and the datasheet give the step with mismatch: over
       20 samples at the four locked corners it is 0.04 to 10.0 mV, with 6 or 7 samples above
       3 mV at each corner, and 0.11 to 9.99 mV at fast_hot against 0.40 to 10.77 mV before. It
       decays with the filter's time constant, about 0.3 ms, so 10 mV is within 1 mV about 0.7 ms
       after byp falls. The sample with the largest step at slow_cold settles 1.89 ms after en.
     - make shift-samples (20 samples at the four locked corners), start-up on the sample with the
       largest step at slow_cold
   * - DR36
     - The spread margin was thinner than the model said. Three seeds of 20 samples at fast_hot gave
       σ/mean of 0.585 to 0.616%, 1.87% with the mean shift, against the model's 1.66% and the 2%
       of the spread row, and the multiplier's term was 4.7 to 5.8 mV σ at vout against the
       model's 4.4 mV. Most of it was OTA1's PMOS load mirror, about 2.1 nA σ at Z.
     - serious
     - OTA1's and OTA2's load mirrors are degenerated with 400 kΩ of res_high_po and widened,
       OTA3's pair and loads, OTA4's loads and the conveyor's X and Z sources are drawn larger
       (doc/attempts/multiplier_imbalance.rst, three attempts). The multiplier's term is 2.29 to
       2.78 mV σ over 60 samples, from 3.58 to 4.14 mV, at the cost of 15 to 22 mV of the OTA1
       pairs' drain room, about 0.5 mV more shift and 26% more area. The model's term is compared
       with the transistors in doc/results.rst.
     - spread_mc, make spread (60 samples at each locked corner), make model-samples
   * - DR37
     - The README compared the 292,975 µm² multiplier with about 1 mm² of plain MIM. A stack of
       MOS gate under MIM holds about 9.9 fF/µm², so the 3.07 nF at vout at 1 kHz would take
       about 310,000 µm², with no multiplier noise and no imbalance shift.
     - moderate
     - The README and the layout page compare with the passive stack. The multiplier's case rests
       on the MIM's linearity, not on area, until C_hf shrinks.
     - README, doc/layout.rst
   * - DR38
     - The specification takes .noise as valid because nothing is clocked after start-up, but the
       pins required clk to run whenever en is high. A free 100 kHz clock at the edge of the noise
       band was not simulated and not listed as a departure.
     - moderate
     - The sequencer gives clk_req = en & byp, so the clock is needed only while the bypass is
       closed, and a supply dip raises byp and clk_req together. The benches pass their clock
       through a latch-and-and clock gate on clk_req, and the pin tables say when the clock may
       stop.
     - logic bench and reset test (clk_req in every case, a gated-clock case), startup_dip
       (clk_req rises twice)
   * - DR39
     - The 0.1 to 10 Hz noise is 84% the multiplier's flicker (OTA3 31%, OTA1 26%, OTA4 12%, the
       CCII 10%, OTA2 5%), 14% the core op-amp's, and under 1% the pnp and resistors, while the
       README and the open rows blamed the core's flicker. From 10 Hz to 100 kHz at fast_hot the
       multiplier makes 84% of the power.
     - moderate
     - The statements are corrected. The same mirrors and sources set both noise rows, and the changes of DR36 took
       the integrated noise at fast_hot from 56.7 to about 49.4 µV. The aim of 45 µV is still
       missed at fast_hot and fast_hot_low.
     - noise, model budget, make noise-devices (schematic)
   * - DR40
     - CI failed on a busy machine. A start-up bench took 2.7 minutes at slow_cold on a lightly
       loaded machine and 4.6 to 4.8 minutes with half the cores busy, against its 10-minute limit,
       and with about twice the cores in load all 16 start-up runs reached the limit.
     - moderate
     - The sequencer's bench clock is a digital oscillator, so no analog node follows its edges,
       and the solver takes steps of up to 10 µs. Every start-up bench ran in 40 to 117 s on one
       core at the four locked corners, against 200 s, a third of its limit.
     - recorded run times (README), CI
   * - DR41
     - A switch that holds X at vref_y while byp is high turns the conveyor's sinks off, because
       the X loop then holds X − Y at its own offset across the switch and the class A X stage
       sources only about 130 nA at slow_cold.
     - serious
     - An lvt switch in series with 0.66 MΩ of res_high_po, in the filter block, holds X while byp
       is high. The conveyor's own offset of 7 to 10 mV then draws about 15 nA, and X − vref_y
       just before byp falls is 7.2 to 10.0 mV at the four locked corners (8.9 to 11.3 mV over
       20 samples at slow_cold). Off, the switch leaks about 8 pA at 125 C, 12 µV at vout. pgood
       also needs the supply above a res_high_po tap against top (1.43 V rising, 1.37 V
       falling), so it rises once on a slow ramp (DR31). On the 2.5 ms ramp vout is within 1 mV
       at most 0.06 ms after the supply reaches 1.62 V (DR32).
     - startup_slow_ramp rows at the four locked corners, X − vref_y printed before byp falls in
       every start-up bench
   * - DR45
     - clk_req following byp alone stays high while en is low, so a macro with en low keeps
       requesting the clock.
     - moderate
     - clk_req = en & byp.
     - logic bench, reset test
   * - DR48
     - After a 50 µs dip to 0.5 V at slow_cold pgood followed the returning supply to about
       1.40 V for about 0.6 µs with top at 0.75 V, before the start-up detector pulled it low.
     - moderate
     - pgood's output stage is a NOR of the detector and the supply condition, whose output is
       lifted with the supply's return, and a 2 MΩ keeper holds pgood low through the dip. In
       the dip to 0.5 V pgood's highest level while top is below 1.1 V is at most 0.15 V at the
       four locked corners, against 1.51 V before at slow_cold.
     - startup_dip (dip to 0.5 V, pgood's highest level while top is below 1.1 V)

Later finding
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 14

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR54
     - At fast_hot and fast_hot_low the supply condition's lvt pull-up leaked as much as its sink,
       so pgood stayed low and the bypass never opened in 1 of 30 mismatch samples.
     - serious
     - The sink is six comparator units.
     - pgood_mc
