# latchswallowpll

latchswallowpll is a 4.0 to 7.0 GHz integer-N clock synthesizer on the ASAP7 predictive FinFET kit. It is the sampling-clock IP of a time-interleaved ADC. It multiplies a 250 MHz reference by N = 16 to 28 and drives the sampler's 20 fF clock load. The feedback divider is a pulse-swallow divider around a phase-switching 4/5 prescaler, with N = 4P + S (P = 4 to 7, S = 0 to 3). Every analog block is a hand-written SPICE subcircuit of kit FinFETs, pre-layout, for a supply of 0.665 to 0.735 V and -40 to 125 C.

```
 ref ──► pfd ──up/dn──► charge_pump ──► loop_filter ──vctrl──► ring_vco ──► output_buffer ──► clkout (20 fF)
          ▲              ▲ icp[3:0], hold ◄─ vpreset           ▲ band[2:0]        │ clkdiv
          │ fb           └── nbias/pbias ◄── bias_mirror ◄── iref, preset[1:0]     ▼
      p_counter ◄─pout── phase_mux ◄─ quadrature_div2 ◄─ tspc_div2 ◄────────────────┘
          │  ▲           ▲  │ pointer, phases
          │  s_counter ─swallow─► modulus_control ─advance─┘
          └──► fb to controller (clk_div)
```

## 1. Results

RESULTS_TABLE

## 2. Use

The project needs ngspice, Tcl, Python 3 and the sign-off command `signoff`, which is installed on the design machines and is the project's sign-off. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending.

| Command | What it does |
|---|---|
| `make test` | installs the Python packages, runs pytest, runs `signoff run signoff/pll.toml` whole and prints signoff/pending |
| `make run` | runs the loop bench at tt (oscillator fit, settling run, four transistor runs) and prints the results table |
| `make loop-full` | runs the whole-transistor settling run at tt and records its time and result in doc/loop_full.rst |

CI runs `bash .ci/run`, which calls `make test`.

## 3. Layout of the sources

| Folder | Contents |
|---|---|
| spice/ | one leaf block a file, and the levels prescaler, divider and synth_core |
| bench/ | ngspice decks of the benches |
| scripts/ | Tcl run control of the command benches |
| model/ | Python measurement code and the oscillator fit |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet notes, band tables, run times and design notes |
| tests/ | pytest tests of the measurement code |
