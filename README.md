# koulock

koulock is an integer-N clock synthesizer IP for SKY130 at 1.8 V +-5 % and -40 to 125 C. It multiplies a 31.25 MHz reference by N = 16, 24 or 32 to give 500, 750 or 1000 MHz. A delay-locked loop builds a 250 MHz clock from the reference and drives a wide acquisition loop of about 20 MHz, so a channel change settles in about a microsecond. A lock-state indicator then hands the oscillator over to a narrow loop of about 2 MHz at the reference, which sets the jitter.

```
ref_in ─► ref_buffer ─► delay_line (8 dll_stage, taps 0..16) ◄─ dll_detector, dll_pump
                              │ taps
                              ▼
                        edge_combiner ── 250 MHz ──┬──────────────► pfd (wide) ─► pump_wide ──┐
                                                   └► ref_retimer ─► pfd (narrow) ─► pump_narrow ┤
                                                                     ▲                        ▼
ring_oscillator ◄──────────── vctl ◄──────────────── loop_filter (R, Rs switched, C1, C2) ◄──┘
 (3 delay_cell,                                                     ▲
  replica_bias, bands)                                              │ wide
   │          │                                        lock_indicator ◄─ up/dn of pfd (wide)
   │          └► ring_to_cmos ─► tspc_prescaler (/P) ─┬─► pfd (wide)
   │                                                  ├─► divider8 ─► pfd (narrow)
   │                                                  └─► monitor_divider (/4) ─► mon_clk
   └► output_buffer ─► clk_out
beta_bias biases the delay line, indicator and converters. pump_reference sets the pump unit current.
```

Every analog block is a first-cut transistor schematic in xschem. The logic, the loop model and the layout are not built yet. The design is described in [doc/design.md](doc/design.md), and the review of the plan in [doc/design_review.rst](doc/design_review.rst).

## Results

RESULTS_TABLE

## Setting up and running

The project needs these tools on the machine: ngspice 45, xschem with the SKY130 kit under $PDK_ROOT, GNU make, Python 3.11, and signoff, the project's sign-off tool. Only a run that ends in SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed items that are all listed in [signoff/pending](signoff/pending). The Python packages come from PyPI through `make setup`, which both commands below call.

| Command | What it does |
|---|---|
| `make lock` | the main job: netlists every cell and runs the closed loop at tt through `signoff sim` |
| `make test` | the tests: pytest on the measurement code, then `signoff run` on every configuration in signoff/, then prints signoff/pending |

Other targets: `make bench-NAME CORNER=ss_hot` runs one bench outside signoff, `make loop-full` runs the whole acquisition on transistors at tt (hours of CPU), and `make plots` draws the tuning curves and the lock transient into doc/plots. CI runs `.ci/run`, which calls `make setup`, `make netlist` and `make test`.

## Layout of the tree

| Folder | Contents |
|---|---|
| cells | leaf cells, one xschem schematic and symbol each |
| spice | the levels above the leaf cells: ring_oscillator, delay_line and the koulock top |
| benches | the bench script (`python3 -m benches NAME`), its measurement code and the bench-side behavioural oscillator |
| tests | pytest tests of the measurement code |
| signoff | the configuration, the locked limits and the pending list |
| doc | design document, design review, notes on design failures, plots |
