# dolquietref

dolquietref is a low-noise 1.2 V bandgap reference for SKY130 (1.8 V devices, 1.62 to 1.98 V,
-40 to 125 C) whose output filter sits inside the macro. The core output `vbg` reaches `vout`
through an 80 kohm resistor, and a capacitance multiplier makes `vout` look like about 2.2 nF to
ground, so the filter corner is near 1 kHz without a pin or a board capacitor. The multiplier scales
a 100 pF cap_mim_m3_1: a CCII holds the capacitor's far plate at a quiet level and conveys its current
into two weak-inversion OTA stages, whose transconductance ratios K = 5 and M = 4 return 20 times
that current to `vout`. A SystemVerilog sequencer holds a bypass switch across the resistor for 100
cycles of the 100 kHz clock after enable, so start-up is not slowed by the filter.

```
 vdd ──┬──────────────┬──────────────────────────────────────────────┐
       │              │                                              │
    biasgen ─ib─> bgr_opamp ──top                vref_y ─> Y  ccii  Z ──> OTA1, OTA2 ──> OTA3, OTA4
       │  (startup)   ▲ ▲      │                            X                           │ out+
       │           bgr_core ───┴─ vbg (tap)                 │ 3 kohm                    │
       │ trim[2:0] ─> Q1, 8·Q2,   │                         C 100 pF MIM                │
       │              R1, R2      └─── R 80 kohm ───────────┴──── vout ─────────────────┘
       │                          └── bypass (PMOS + 10 kohm) ┘    │  ├─ C_hf (MOS) to vss
  en ──┴──> dolquietref_seq (clk 100 kHz) ── byp                   └─> 2 pF buffer gate
```

## Results

RESULTS_TABLE

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | substrate and pnp collectors |
| en | input | high enables the reference; low powers it down, re-arms the start-up circuit and closes the bypass |
| byp | input | from dolquietref_seq through a kit buffer; high closes the bypass |
| trim0, trim1, trim2 | input | static TC trim code, 100 (trim2 high) is the untrimmed state, about 2.6 mV a step |
| vout | output | filtered 1.2 V, for a 2 pF buffer gate |

The sequencer dolquietref_seq (logic/dolquietref_seq.sv) has the pins clk, en and byp.

## Use

The project needs these tools on PATH: `signoff` (the sign-off command), ngspice 45 with XSPICE,
Icarus Verilog, make and Python 3 with NumPy, with the SKY130 kit under `$PDK_ROOT`.

    make reference    # the reference at tt: vout, C_eq at 1 kHz and 100 kHz, integrated noise
    make check        # the project's tests, then signoff run on every configuration in signoff/

`make check` is the test command, and `.ci/run` installs the Python packages and calls it. Its last
line is the verdict of `signoff run`. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is on the list of open rows in signoff/pending, which `make check` prints first.

Other targets: `make gmid` builds the gm/ID tables and the pnp's VBE over temperature into
build/gmid/ from ngspice sweeps, `make logic` compiles the sequencer for d_cosim, `make reenable`
runs start-up with the supply already up, and `make crossings` runs the corner crossings outside
sign-off. Their results are in doc/results.rst.

## Files

| Path | Contents |
|---|---|
| circuits/ | one block a file: bgr_core, bgr_opamp, bgr_startup, biasgen, ccii, ota, ota_do, capmult, rfilter and the top level dolquietref |
| logic/ | the start-up sequencer and its make fragment |
| benches/ | ngspice decks of the sign-off benches and their shared harness; benches/outside/ holds the runs outside sign-off |
| scripts/ | gm/ID sweeps (gmid.py) and the figures computed from the benches' tables (measure.py) |
| signoff/ | the sign-off configuration, the locked limits and the open rows |
| tests/ | tests of the measurement code, and the planted faults in tests/faults/ |
| doc/ | results, design review, design failures and recorded attempts |
