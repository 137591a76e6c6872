# gulpadbuffer

gulpadbuffer is a protected analog input macro for an X-ray detector readout
chip in SKY130 (sky130A). Two gate-coupled thick-oxide clamps hold the pad
with little leakage, and a rail-to-rail class-AB unity-gain buffer drives the
5 pF sampling capacitor of the ADC. The buffer is powered down between
frames. A clocked sequencer wakes it, releases the fast charge of the bias
lines and raises READY once the output has settled. The macro runs from one
supply of 1.7 to 1.95 V over 0 to 85 C.

```
            VDD ──────────┬───────────────────────────────────────────────┐
                       clamp_p   pfet_g5v0d10v5, gate tied to VDD by res_high_po
  PAD ─────┬──────────────┤
           │           clamp_n   nfet_g5v0d10v5, gate tied to VSS by res_high_po
           │
           └── INP ──► pair_n ──┐
                       pair_p ──┴─► summing ──► classab ──┬──► OUT ── 5 pF
                 INN ◄────────────────────────────────────┘
  IBIAS 10 uA ──► bias ──► tails, cascodes, class-AB bias
  PD ───────────► bias, classab (off, OUT pulled low)     ◄── FASTCHG
                 bias ──► BIASOK (bias current and supply level)
  CLK, PD, BIASOK ─► wake_seq ──► FASTCHG, READY
```

Each clamp is a thick-oxide MOS whose channel length changes along its
width. A quarter of the width at L = 0.5 um sets the trigger, and three
quarters at L = 1 um carry the current with little leakage. The gate is tied
to its rail through about 9 kohm of res_high_po, so a signal edge coupled
through the drain overlap lifts it by less than 200 mV.

## 1. Results

The table below gives every row of the specification and the rows of the
project's own, from `signoff run signoff/gulpadbuffer.toml` on the
schematic (no layout is drawn yet). Each figure is the worst of the three
corners unless a corner is named. The pending list (signoff/pending) says
why each unmet row is open.

RESULTS_TABLE

## 2. Getting started

Two commands do all the set-up on a fresh Debian machine that carries the
sky130A kit, ngspice, Yosys and the `signoff` command. The first runs the
main job, the whole circuit through one frame at the typical corner, and
plots PAD, OUT and READY to doc/frame_tt.png.

```
make frame
```

The second installs what is missing, builds everything from source, runs
the pytest tests and then `signoff run` on every configuration in signoff/.

```
bash .ci/run
```

`make test` does the same on a machine that is already set up. One bench
at one corner runs with `make sim BENCH=settle CORNER=ss_cold`.

## 3. Sign-off

The project needs the `signoff` command, which judges every row of the
specification against the benches. Only a last line of SIGNOFF PASS is a
sign-off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, which CI prints at the end of every run.

## 4. Layout of the repository

The table below lists where each part lives.

| Path | Contents |
|------|----------|
| spice/ | One hand-written subcircuit a block, and the parents buffer, gpb_core and gulpadbuffer |
| rtl/ | wake_seq.sv, the wake-up sequencer |
| bench/ | Plain ngspice testbenches, one a figure group |
| scripts/ | Sequencer netlister, capacitance and settling measurements, frame plot |
| signoff/ | Sign-off configuration, locked limits and the pending list |
| tests/ | pytest tests of the measurement scripts |
| doc/ | Design review, design notes and plots |
