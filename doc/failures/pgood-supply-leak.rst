Supply condition held low by leakage at 125 C
=============================================

The second stage of the supply condition's comparator pulls its output node, low, up with an lvt
pfet, xlowp (w=1 l=1), whose gate is the comparator output cmp, against a sink xlown that first
copied one comparator unit (25 to 32 nA at 125 C). Once the supply is good cmp sits within a
millivolt of vdd, and xlowp is held off only as far as its subthreshold leakage allows, 17 to 34 nA
at 125 C under mismatch. In sample 23 of the 30 of the pgood_mc row, at fast_hot and at
fast_hot_low, the leakage matched the sink and low settled at 0.87 V. ok then stayed low, supply_low
held pgood at 5.1e-9 and 6.0e-9 of the supply, and the sequencer stayed in reset with the bypass
closed (dc bench, multiplier extracted). The start-up bench on the same sample at fast_hot ran 3.5
ms with pgood never rising, byp high and vout on the bypassed core.

A longer pull-up (w=1 l=4) leaked 1.7 to 2.4 nA and passed the row, but it sources four times less
and puts four times the gate load on cmp. In the 50 µs dip to 0.5 V at fast_hot_low low rose too
late in the 1 µs fall, the capacitor from vdd pulled supply_low 0.32 V below ground, and pgood
stayed at 0.36 V while the core was down, against 0.2 V in the startup_dip_pgood_core_down row.

xlowp is unchanged, and xlown is now six units, 150 to 190 nA at 125 C. In every one of the 30
samples at both corners the sink is at least 4.7 times the leakage of its own pull-up, and pgood
settles at 0.972 to 0.980 of the supply. At slow_cold cmp sits 0.75 to 0.8 V below vdd between 1.2
and 1.4 V of supply on the 2.5 ms ramp (a probe of startup_slow_ramp before the change), where xlowp
alone (a device sweep at ss and -40 C) sources several hundred nA against the 60 nA sink, and pgood
still rises once, at 1.459 V, and at 1.437 to 1.478 V in 6 mismatch samples. Every start-up bench
meets its rows at the four locked corners, and over 30 mismatch samples at fast_hot and fast_hot_low
pgood rises once and byp falls 101.0 to 102.0 cycles later (start-up bench of
benches/outside/mismatch.toml). All runs are of the schematic with the multiplier extracted.
