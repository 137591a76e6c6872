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

The table below gives every row of the specification with its worst
figure over the corners. The pending list (signoff/pending) says why each
open row is open.

The run that made every figure below is `signoff run signoff/gulpadbuffer.toml`
on the transistor-level schematic at tt, ss_cold and ff_hot (corners in
signoff/corners.limits.toml), as CI runs it. No figure comes from an
extracted layout or from the model yet.

| Row | Limit | Worst | Corner | Status |
|-----|-------|-------|--------|--------|
| pad_leakage (85 C) | at most 2 nA | 0.557 nA | ff_hot | met, schematic |
| pad_cap | at most 500 fF | 168.8 fF | ss_cold | met, schematic |
| gate_rise | at most 300 mV | 164.9 mV | ff_hot | met, schematic |
| settling (0.4 to 1.4 V) | at most 1000 ns | 464.7 ns | ss_cold | met, schematic |
| phase_margin (0 V to VDD) | at least 55 deg | 76.8 deg | ff_hot | met, schematic |
| startup | at most 10 mV | 0.67 mV | ff_hot | met, schematic |
| wake_time | at most 2000 ns | 1700.9 ns | ss_cold | met, schematic |
| wake_ready_error | at most 0.1 % | 0.0012 % | ss_cold | met, schematic |
| idd_active | at most 250 uA | 108.4 uA | tt | met, schematic |
| frame_typical | at most 5 mV | 0.32 mV | tt | met, schematic |
| frame_corners | at most 5 mV | 2.01 mV | ff_hot | met, schematic |
| model_agreement | at most 20 % | none | | pending, no model yet |
| logic_bench, logic_reset | 0 | none | | pending, no logic bench yet |
| flow_setup_slack, flow_hold_slack, flow_violations | 0 | none | | pending, no flow script yet |
| esd_channel_current (stretch) | at least 40 mA | 0.87 mA | ss_cold | missed, schematic |
| pd_current (stretch, CLK low) | at most 200 nA | 872 nA | ff_hot | missed, schematic |
| offset_mean (stretch, 30 samples) | none | -0.36 mV | tt | schematic |
| offset_3sigma (stretch, 30 samples) | none | -10.8 to 10.1 mV | tt | schematic |

The project adds these rows of its own.

| Row | Limit | Worst | Corner | Status |
|-----|-------|-------|--------|--------|
| gate_dip (PMOS clamp) | at most 300 mV | 127.3 mV | ff_hot | met, schematic |
| settling_fall (1.4 to 0.4 V) | at most 1000 ns | 496.2 ns | ss_cold | met, schematic |
| ready_valid (100 ns and 10 us ramps) | 0 ns | 0 ns | every corner | met, schematic |
| biasok_valid (1 ms ramp) | 0 ns | 0 ns | every corner | met, schematic |
| biasok_supply | at most 1.65 V | 1.544 V | ss_cold | met, schematic |
| ready_without_bias | at most 0.2 V | 0.052 V | ss_cold | met, schematic |

The same run also printed, without a row, the supply current while tracking
(99.8 uA at tt), the powered-down current with CLK running at 50 MHz
(4.2 uA at ff_hot), the input-pair overlap at ss_cold (660 mV, no gap) and
the largest loop bandwidth (11.6 MHz at tt).

![Whole-circuit frame at tt](doc/frame_tt.png)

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
