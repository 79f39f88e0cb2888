# dolquietref

dolquietref is a low-noise 1.2 V bandgap reference for SKY130 (1.8 V devices, 1.62 to 1.98 V,
-40 to 125 C) whose output filter sits inside the macro. The core output `vbg` reaches `vout`
through an 80 kohm resistor, and a capacitance multiplier with a MOS capacitor beside it makes
`vout` look like about 2.9 nF to ground, so the filter corner is below 1 kHz without a pin or a
board capacitor. The multiplier scales
a 100 pF cap_mim_m3_1: a CCII holds the capacitor's far plate at a quiet level and conveys its current
into two weak-inversion OTA stages, whose transconductance ratios K = 5 and M = 4 return 20 times
that current to `vout`. A SystemVerilog sequencer holds a bypass switch across the resistor for 100
cycles of the 100 kHz clock once the core regulates (pgood), so start-up is not slowed by the filter.
The datasheet is doc/datasheet.rst.

```
 vdd ──┬──────────────┬──────────────────────────────────────────────┐
       │              │                                              │
    biasgen ─ib─> bgr_opamp ──top                vref_y ─> Y  ccii  Z ──> OTA1, OTA2 ──> OTA3, OTA4
       │  (startup)   ▲ ▲      │                            X                           │ out+
       │           bgr_core ───┴─ vbg (tap)                 │ 3 kohm                    │
       │ trim[2:0] ─> Q1x4, Q2x96 │                         C 100 pF MIM                │
       │              R1, R2      └─── R 80 kohm ───────────┴──── vout ─────────────────┘
       │                          └── bypass (PMOS + 10 kohm) ┘    │  ├─ C_hf (MOS) to vss
  en ──┴──> dolquietref_seq (clk 100 kHz, pgood) ── byp, clk_req   └─> 2 pF buffer gate
```

## Results

The figures below come from the `signoff run signoff/dolquietref.toml` that `.ci/run` made on a
clean clone of commit bb91802 on 2026-12-25, which ended SIGNOFF OPEN. Transistor figures are from
the multiplier simulated from its extracted layout and the other blocks from their schematics
(transistor netlists with junction areas and estimated wire loads). Model figures are from the
noise and error model, whose parameters are block runs at the same corner. The corners are tt
(1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, resistors and capacitors high), fast_hot (ff, 1.98 V,
125 C, low) and fast_hot_low (ff, 1.62 V, 125 C, low). The worst value is given with its corner.

| Row | Limit | Worst | Corner | Status |
|---|---|---|---|---|
| noise, 10 Hz to 100 kHz | at most 80 uV | 49.4 uV | fast_hot | met, multiplier extracted |
| shift, bypass closed to filter active | at most 3 mV | 1.35 mV | fast_hot | met |
| tc, box method, 1.8 V | at most 60 ppm/C | 39.9 ppm/C | fast_hot | met |
| startup, within 1 mV | at most 3 ms | 1.07 ms | fast_hot | met |
| psr at 10 kHz | at least 40 dB | 48.7 dB | slow_cold | met |
| spread, 3 sigma (model) | at most 2% | 1.42% | fast_hot | met, model |
| idd | at most 40 uA | 35.0 uA | tt | met |
| noise_10k (stretch) | at most 100 nV/rtHz | 82.5 nV/rtHz | fast_hot_low | met |
| noise_lf, 0.1 to 10 Hz (stretch, model) | at most 5 uV | 29.2 uV | fast_hot | missed, stretch, model |
| vout_typical | 1.188 to 1.212 V | 1.2036 V | tt | met |
| vout | 1.164 to 1.236 V | 1.2036 V | tt | met |
| spread_mc, sigma/mean of 20 samples | at most 0.00667 | 0.0043 | fast_hot | met |
| pm_core, filter active | at least 45 deg | 51.0 deg | fast_hot | met |
| pm_core_bypass | at least 45 deg | 59.2 deg | fast_hot | met |
| pm_ccii | at least 45 deg | 59.9 deg | fast_hot | met |
| pm_mult | at least 45 deg | 87.0 deg | slow_cold | met |
| filter_peaking | at most 1 dB | 0 dB | all | met |
| start_bias, within 5% | at most 1 ms | 0.0074 ms | tt | met |
| start_core, within 1% | at most 1 ms | 0.164 ms | slow_cold | met |
| model_noise, model against transistors | at most 1.5 dB | 0.004 dB | slow_cold | met, model |
| logic_failures / logic_checks / logic_reset | 0 / at least 1 / 0 | 0 / 21587 / 0 | no corner | met, Icarus |
| flow_violations | 0 | 0 | no corner | met, stock flow |
| flow setup / hold slack, ss_n40C_1v60 | at least 0 ns | 3.629 / 0.705 ns | slow Liberty | met, 5% derate |
| flow setup / hold slack, ff_n40C_1v95 | at least 0 ns | 5.212 / 0.211 ns | fast Liberty | met, 5% derate |
| ceq_ratio (own), C_eq at 100 kHz over 1 kHz | at least 0.7 | -0.147 | tt | missed after three attempts |
| start-up variants (own): en tied to the supply, en before the supply, supply dip, 2.5 ms ramp | settle at most 3 ms | 1.08 / 1.08 / 1.05 / 0.78 ms | fast_hot | met |
| byp_cycles (own), pgood rise to byp fall, five start-up benches | 101 to 102.1 | 101.05 to 101.96 | all | met |
| pgood edges and top at the rise (own) | one rise, no fall (dip: 2 and 1); top at least 1.22 V | as required; 1.2349 V | fast_hot_low | met |
| pgood while the core is down in a dip (own) | at most 0.2 V | 0.044 V | tt, dip to 0.5 V | met |
| pgood_mc (own), pgood over the supply, 30 samples | at least 0.9 | 0.972 | fast_hot_low | met |
| branch_min (own), smallest multiplier branch, 20 samples | at least 100 nA | 109.3 nA | slow_cold | met, schematic (signoff/margins.toml) |
| ceq (own, multiplier alone) | 1.6 to 2.8 nF | 1.872 nF | fast_hot | met, extracted (signoff/capmult.toml) |

The model's budget at fast_hot, the noisiest corner, is 42.0 uV of the multiplier's current noise,
21.6 uV of the core and op-amp, 12.5 uV of the multiplier's voltage noise at X, 6.6 uV of the bias
generator, 1.3 uV of the filter resistor and 2.9 uV of the vref_y filter's body, which ngspice
leaves silent. The spread's 3 sigma terms at fast_hot are 0.55% (op-amp offset), 0.68% (pnp and
resistor ratios) and 0.97% (multiplier imbalance), with 0.11% of mean shift. The stretch row
noise_lf is missed by 4.7 to 5.8 times. Below the filter corner the chain's flicker current flows
through R and the core's source, about 90 kohm. Before the multiplier's imbalance revision, 85% of
the power from 0.1 to 10 Hz at tt was the flicker of the multiplier's mirrors and pairs (OTA3 31%,
OTA1 26%, OTA4 12%, the CCII 10%, OTA2 5%) and 14% the core op-amp's, with the pnp and resistors
under 1%, and from 10 Hz to 100 kHz at fast_hot the multiplier made 84% of the power (`make
noise-devices`, schematic, not run again since).
The multiplier's own C_eq is 2.08 nF at 1 kHz at tt (2.29 nF slow_cold, 1.87 nF fast_hot) and is
negative at 100 kHz, so the gain chain does not hold its gain to 100 kHz (doc/attempts/chain_bandwidth.rst).
The multiplier's layout passes DRC and LVS in `signoff run signoff/capmult.toml` (SIGNOFF PASS in
the same CI run). It covers 369,562 um2. A passive stack of nfet gate under cap_mim_m3_1 (about
9.9 fF/um2) would hold the 3.07 nF that vout sees at 1 kHz in about 310,000 um2, 16% less, with no
multiplier noise and no imbalance shift, so the multiplier's case rests on the MIM's linearity
rather than on area until C_hf shrinks.
With mismatch the output step when byp falls is 0.04 to 10.0 mV over 20 samples at each locked
corner, above 3 mV in 6 or 7 of them, and a 10 mV step is within 1 mV about 0.7 ms after byp falls
(`make shift-samples` on commit 94a2f52, multiplier extracted; doc/results.rst).
Five planted faults are caught: the core op-amp's inputs swapped (vout), the op-amp's input pair at
a tenth of its area (spread, through the model), the hold counter one cycle short (logic_failures),
a pair half drawn on the wrong input in the layout (LVS) and OTA4's inputs swapped in the schematic
(LVS). The datasheet (doc/datasheet.rst) gives every row as minimum, typical and maximum over the
corners where it was run (a row run at one corner gives its figure alone) with its curves,
doc/results.rst every figure at every corner and crossing, the runs outside sign-off and what was
not run, and doc/layout.rst the layout.

## Design

The core is a Kuijk bandgap. Its two-stage Miller op-amp (pfet_01v8_lvt input pair) drives `top`
at about 1.236 V, and `vbg` is a tap of a divider from `top`, which sets 1.200 V at the TC-flat
point of the kit's pnp. Q1 and Q2 are 4 and 96 units of pnp_05v5_W0p68L0p68 in a common-centroid
array. That small unit has about 1/300 of the base-current flicker power of the 3.4 um unit at these
currents, and the 1:24 ratio lowers the gain on the op-amp's noise and offset to about 7. A
weak-inversion beta multiplier makes every bias, and the start-up circuit is re-armed while en is
low.

In the multiplier the X and Z stages of the CCII are degenerated common-source sinks that share one
gate, driven through a follower, with 3 kohm of res_high_po in series with the base capacitor to damp
the X terminal. Depletion gates and a 1.2 pF MIM bypass the degeneration of each sink. OTA1 and
OTA2 are degenerated OTAs whose inputs sit on an internal level vcm, so that the noise of that level
cancels along the chain. Their PMOS load mirrors carry 400 kohm of res_high_po in each source, so
the mirrors' threshold mismatch reaches Z as a current 2.4 times smaller, and wider devices give the
resistor's drop back to the input pair's drain room. OTA3's pair and loads, OTA4's loads and the
conveyor's X and Z sources are drawn large for the same reason, because a current error at Z
reaches vout multiplied by 20 and by R, 1.6 mV a nanoampere. Every bias of the multiplier is a unit
of 200 nA at tt, so that no branch falls under 100 nA at slow_cold under mismatch. OTA4 is
single-ended, and its out+ collects both halves through mirrors, so M = 4 with a tail four times that of OTA3. The dominant pole of the chain
sits at the Z node near 45 kHz, and 0.95 nF of nfet gate (C_hf) at vout keeps the multiplier loop's
gain above that pole near 2, so the loop has more than 90 degrees of margin and the response from
vbg to vout falls without a rise. C_eq is about 2 nF at 1 kHz and falls to half near 30 kHz. It does
not hold to 100 kHz, because the X terminal is still about 6 kohm there. While the bypass is
closed a PMOS in the filter block parts OTA4's out+ from vout, because the start-up edge of vout
drives X out of the conveyor's range and the railed chain would otherwise load vbg through the
bypass. In the same time an lvt switch in series with 0.66 Mohm of res_high_po holds X near vref_y.
The conveyor then restarts near rest on any supply ramp, and the X loop still holds X against its
own offset of 7 to 10 mV, because the resistor draws only about 15 nA of the 130 nA that the class A
X stage sources at slow_cold. Off, the switch leaks about 8 pA at 125 C, 12 uV at vout.

The start-up circuit gives a power-good, pgood, once the detector is released and the gate of the
op-amp's second stage has held its working level for 7 to 30 µs, through a Schmitt trigger, and
drops it at once when the op-amp rails. pgood also needs the supply condition: a comparator holds a
res_high_po tap of vdd against top, which the tap reaches at 1.43 V of supply rising and leaves at
1.37 V falling, and its output must have held for 15 to 45 µs. The comparator's second stage is an
lvt pull-up against a sink of six comparator units, 150 to 190 nA at 125 C, because with its gate at
vdd the lvt device still leaks 17 to 34 nA there under mismatch (a probe of the dc bench over the 30
samples of the pgood_mc row at fast_hot and fast_hot_low, multiplier extracted). The output stage is
a NOR of the two, so pgood rises once on a slow ramp and stays low while the supply returns from a
dip. The sequencer is held in reset while en or pgood is low, so a power-up with en tied to the
supply or high before it, and a dip of the supply, each start a fresh hold of 100 cycles once the
core regulates.

The noise and error model (model/) adds the blocks' contributions at vout from block runs at each
corner: the core and bias generator as a Thevenin source at vbg, the filter resistor, and the
multiplier as a Norton source at vout whose admittance holds C_eq(f) as the transistors have it.
It adds the thermal noise of the vref_y filter's 16 Mohm body, which ngspice leaves silent, and is
compared with .noise on the whole reference from 10 Hz to 100 kHz without that body. The spread is
3 sigma of the op-amp offset, the core's ratios and the multiplier's imbalance current, from 20
fixed-seed samples each, plus the multiplier's mean shift.

The plan was changed in these places. The first three rows and the OTA4 row also depart from the
specification's own words, and signoff/pending lists them while they stand.

| Plan | Built | Reason |
|---|---|---|
| Q1 and Q2 of pnp_05v5_W3p40L3p40, N = 8 | 4 and 96 units of pnp_05v5_W0p68L0p68, N = 24 | pnp flicker noise (doc/attempts/core_noise.rst) |
| op-amp drives vbg | op-amp drives top, vbg is a divider tap with about 10 kohm source impedance | 1.200 V at the TC-flat point of the kit's pnp |
| filter resistor in res_xhigh_po | res_high_po_0p35, l = 79.4 | the behavioural body of res_xhigh_po in ngspice makes no thermal noise and gives false operating points (doc/failures) |
| chain pole at 150 to 250 kHz, gain held to 100 kHz as the specification asks | at the Z node, near 45 kHz, with 0.95 nF of C_hf, C_eq negative at 100 kHz | the X terminal is about 6 kohm at 100 kHz, and faster chains left the CCII loop short of margin after three attempts (doc/attempts/chain_bandwidth.rst) |
| OTA4 with cascoded differential outputs, as the specification names it, and a dummy load | single-ended, out+ collects both halves | a grounded capacitor needs one output, headroom above vout, and M as a device ratio |
| CCII X stage class AB | class A sinks, sourcing limited to about 160 nA | headroom at the 0.6 to 0.9 V levels of X and Z |
| vref_y filtered only | its filter is shorted while byp is high | vref_y settles before the bypass opens (doc/failures/vref-y-settling.rst) |
| sequencer started by en | by en and pgood from the core and the supply condition | a power-up with en tied to the supply left the sequencer unknown, and a power-good from the bias alone comes up below the core's supply (the design review, DR22 and DR27; doc/failures/pgood-from-kick.rst) |

The first cut's changes were reviewed (doc/design_review.rst, DR14 to DR29), and so were the later
revisions of the multiplier, the power-good and the model (DR30 to DR34) and the reference as built
(DR35 to DR41, DR45 and DR48). DR54 is a later finding on the supply condition. The early pgood on
a slow ramp (DR31) and the bypass opening while X recovers (DR32) are mended by the supply
condition and the X hold, and the 2.5 ms ramp is now a start-up bench of the sign-off with rows of
the project's own.

The sequencer's clock in the start-up benches is an XSPICE digital oscillator gated by clk_req
through a latch and an AND gate, not a source through a pin impedance. The clock drives only the
sequencer's RTL in d_cosim and no analog block, and the breakpoints of an analog clock source at
every edge took most of the benches' run time (doc/failures/startup-clock-pin-load.rst).

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | substrate and pnp collectors |
| en | input | high enables the reference; low stops the core and re-arms the start-up circuit, but does not power the reference down |
| byp | input | from dolquietref_seq through a kit buffer; high closes the bypass |
| trim0, trim1, trim2 | input | static TC trim code, 100 (trim2 high) is the untrimmed state, about 2.6 mV a step |
| vout | output | filtered 1.2 V, for a 2 pF buffer gate |
| pgood | output | power-good, high once the core regulates and the supply has passed 1.43 V, low again below 1.37 V, to dolquietref_seq |

The sequencer dolquietref_seq (logic/dolquietref_seq.sv):

| Pin | Direction | Description |
|---|---|---|
| clk | input | 100 kHz clock, needed only while clk_req is high |
| en | input | the macro's enable |
| pgood | input | from the macro |
| byp | output | high while en or pgood is low, and for 100 cycles after both are high |
| clk_req | output | clock request, en and byp both high |

It is reset while en or pgood is low, and byp is then high. A supply dip that drops pgood closes
the bypass again and raises clk_req with byp, so the clock must run whenever clk_req is high and
may stop once it falls. After start-up nothing in or around the macro is clocked, so .noise on the
whole reference stays valid. With en low no clock is requested.

## Use

The project needs these tools on PATH: `signoff` (the sign-off command), ngspice 45 with XSPICE,
Icarus Verilog, OpenROAD and Yosys with OpenROAD-flow-scripts under `$FLOW_HOME`, make and
Python 3 with NumPy, gdstk and matplotlib, with the SKY130 kit under `$PDK_ROOT`.

    make reference    # the reference at tt: vout, C_eq at 1 kHz and 100 kHz, integrated noise
    make layout       # the multiplier's GDS in build/layout/
    make layout-png   # its picture in doc/
    make logic-bench  # the sequencer's testbench and reset test in Icarus
    make flow         # the sequencer through the stock flow for sky130hd, slack at slow and fast
    make check        # the project's tests, then signoff run on every configuration in signoff/
    make datasheet    # the datasheet's table and curves from the last sign-off run

`make check` is the test command, and `.ci/run` installs the Python packages and calls it. It runs
`signoff run` on signoff/capmult.toml (the drawn multiplier alone: DRC, LVS, extraction and its
C_eq row), signoff/margins.toml (branch currents and device margins on the schematic) and
signoff/dolquietref.toml (every row of the specification, multiplier extracted), in that order.
On a clean clone on 8 cores `.ci/run` took 928 s on commit bb91802, within the 30 minutes that CI
aims at, and ended SIGNOFF PASS on the multiplier and the margins and SIGNOFF OPEN on the reference
(59 of 60 rows met, ceq_ratio open). Its last line is the verdict of `signoff run` on the
reference. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on
the list of open rows in signoff/pending, which `make check` prints first.

Other targets: `make gmid` builds the gm/ID tables and the pnp's VBE over temperature into
build/gmid/ from ngspice sweeps, `make logic` compiles the sequencer for d_cosim, `make reenable`
runs start-up with the supply already up, `make crossings` runs every bench at the corner
crossings, and `make cases` runs the recorded cases (the pnp flicker exponent, the vref_y filter's
body noise, the start-up probe and the supply paths at fast_hot_low), all outside sign-off. Their
results are in doc/results.rst.

## Files

| Path | Contents |
|---|---|
| circuits/ | one block a file: bgr_core, bgr_opamp, bgr_startup, biasgen, ccii, ota, ota_do, capmult, rfilter and the top level dolquietref |
| logic/ | the start-up sequencer, its testbench and reset test (logic/tb/), their runner and the make fragment |
| model/ | the noise and error model (dolquietref_model.py), its block runs (characterise.py) and their decks |
| flow/ | the sequencer's run through the stock flow: configuration, constraints and the script that prints its figures |
| benches/ | ngspice decks of the sign-off benches and their shared harness; benches/outside/ holds the runs outside sign-off |
| layout/ | the multiplier's layout script (capmult.py) and its plotter (plot.py) |
| scripts/ | gm/ID sweeps (gmid.py) and the figures computed from the benches' tables (measure.py) |
| signoff/ | the sign-off configurations of the reference, of the drawn multiplier and of the device margins, the locked limits and the open rows |
| tests/ | tests of the measurement code, the model's arithmetic, the flow's report parser, the logic runner and the layout's common centroids, and the planted faults in tests/faults/ |
| doc/ | datasheet and its generator (datasheet.py, with the generated table and plots), results, layout, design review, design failures and recorded attempts |
