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
  PD ──► pd_buf ─► bias, classab (off, OUT pulled low)    ◄── FASTCHG
                 bias ──► BIASOK (bias current and supply level)
  CLK, PD (buffered), BIASOK ─► wake_seq ──► FASTCHG, READY
```

Each clamp is a thick-oxide MOS whose channel length changes along its
width. A quarter of the width at L = 0.5 um sets the trigger, and three
quarters at L = 1 um carry the current with little leakage. The gate is tied
to its rail through about 9 kohm of res_high_po, so a full pad edge coupled
through the drain overlap lifts it by 188 mV at most at the sign-off corners
and 221 mV at the crossings, well below the clamp's threshold.

PD passes a Schmitt buffer before it reaches the analog power-down switches
and the sequencer, so a runt either acts on both or on neither. While PD is
high a regular-Vt header cuts the LVT output PMOS from VDD, because that
device would otherwise leak about 0.7 uA at ff_hot.

## 1. Results

The figures below come from one run of `bash .ci/run` on a clean clone of
commit 58797b0 on 2026-12-23, which ran `signoff run` on every configuration
in signoff/ at tt, ss_cold and ff_hot (corners in
signoff/corners.limits.toml). In that run the four drawn core cells
(clamp_n, clamp_p, pair_n, pair_p) were simulated as extracted by Magic,
with capacitance only, and every other block (bias, biasok, summing,
classab, pd_buf and the sequencer's kit cells) as its schematic. A row
marked "extracted core" was taken on a bench that contains the drawn cells.
No figure comes from the model yet. The pending list (signoff/pending) says
why each open row is open.

The table below gives every row of the specification with its worst figure
over the corners.

| Row | Limit | Worst | Corner | Status | Source |
|-----|-------|-------|--------|--------|--------|
| pad_leakage (85 C) | at most 2 nA | 0.553 nA | ff_hot | met | extracted core |
| pad_cap | at most 500 fF | 171.7 fF | ss_cold | met | extracted core |
| gate_rise | at most 300 mV | 188.0 mV | ff_hot | met | extracted core |
| settling (0.4 to 1.4 V) | at most 1000 ns | 446.7 ns | ss_cold | met | extracted core |
| phase_margin (0 V to VDD) | at least 55 deg | 74.0 deg | ff_hot | met | extracted pairs |
| startup | at most 10 mV | 0.46 mV | ff_hot | met | extracted core |
| wake_time | at most 2000 ns | 1100.9 ns | ss_cold | met | extracted core |
| wake_ready_error | at most 0.1 % | 0.0134 % | ss_cold | met | extracted core |
| idd_active | at most 250 uA | 107.0 uA | tt | met | extracted core |
| frame_typical | at most 5 mV | 0.33 mV | tt | met | extracted core |
| frame_corners | at most 5 mV | 1.62 mV | ff_hot | met | extracted core |
| model_agreement | at most 20 % | none | | pending, no model yet | |
| logic_bench, logic_reset | 0 | none | | pending, no logic bench yet | |
| flow_setup_slack, flow_hold_slack, flow_violations | 0 | none | | pending, no flow script yet | |
| esd_channel_current (stretch) | at least 40 mA | 0.94 mA | ss_cold | missed | extracted core |
| pd_current (stretch, CLK low) | at most 200 nA | 151.7 nA | ff_hot | met | extracted core |
| offset_mean (stretch, 0.9 V, 30 samples) | none | -0.48 mV | tt | measured | extracted pairs |
| offset_3sigma (stretch, 0.9 V, 30 samples) | none | -7.10 to 6.13 mV | tt | measured | extracted pairs |

The project adds these rows of its own, from the same run.

| Row | Limit | Worst | Corner | Status |
|-----|-------|-------|--------|--------|
| gate_dip (PMOS clamp) | at most 300 mV | 154.7 mV | ff_hot | met |
| settling_fall (1.4 to 0.4 V) | at most 1000 ns | 485.8 ns | ss_cold | met |
| ready_valid (100 ns and 10 us ramps) | 0 ns | 0 ns | every corner | met |
| biasok_valid (1 ms ramp) | 0 ns | 0 ns | every corner | met |
| biasok_supply | at most 1.65 V | 1.544 V | ss_cold | met |
| ready_without_bias | at most 0.2 V | 0.067 V | ss_cold | met |
| pd_runt (runts of 0.65 V to VDD on PD) | 0 | 0 | every corner | met |
| wake_count (CLK edges, BIASOK to READY) | 47 to 48 | 47 | every corner | met |
| pad_leakage_sf (signoff/leak_sf.toml, sf, 1.95 V, 85 C) | at most 2 nA | 1.22 nA | sf_hot | met |
| clamp_n_leakage (signoff/clamp_n.toml, 85 C) | at most 0.6 nA | 0.553 nA | ff_hot | met |
| clamp_p_leakage (signoff/clamp_p.toml, 85 C) | at most 0.6 nA | 0.012 nA | ff_hot | met |
| pair_n input_cap (signoff/pair_n.toml) | at most 20 fF | 13.8 fF | ss_cold | met |
| pair_p input_cap (signoff/pair_p.toml) | at most 20 fF | 84.1 fF | ss_cold | missed, pending |

Every binding row keeps at least 20 % margin at its worst corner. The
tightest are the phase margin (74.0 deg, 35 % over 55 deg) and the gate rise
(188 mV, 37 % under 300 mV).

### 1.1 Mismatch

The mismatch rows use 30 fixed-seed samples each, from the same run. The
offset is untrimmed and is taken at five input levels at tt.

| Row | Figure | Corner | Result |
|-----|--------|--------|--------|
| offset at 0.1 V (stretch) | mean, mean plus and minus 3 sigma | tt | -0.86 mV, -13.51 to 11.79 mV |
| offset at 0.4 V (stretch) | mean, mean plus and minus 3 sigma | tt | -0.86 mV, -12.02 to 10.29 mV |
| offset at 0.9 V (stretch) | mean, mean plus and minus 3 sigma | tt | -0.48 mV, -7.10 to 6.13 mV |
| offset at 1.4 V (stretch) | mean, mean plus and minus 3 sigma | tt | -0.46 mV, -7.98 to 7.07 mV |
| offset at VDD minus 0.1 V (stretch) | mean, mean plus and minus 3 sigma | tt | -0.24 mV, -12.94 to 12.46 mV |
| biasok_supply_spread | every sample at most 1.65 V | ss_cold | 1.479 to 1.647 V |
| quiescent_spread | sigma over mean at most 0.1 | tt | 0.042 |
| overlap_spread | every sample at least 250 mV | ss_cold | 636 to 649 mV |
| overlap_gap | every sample 0 mV | ss_cold | 0 mV |

The offset is dominated by the summing stage's top sources (XM5, XM6) and
the PMOS pair where only the PMOS pair conducts, and by the NMOS pair and
the top sources near VDD (sensitivity run in doc/offset.rst, section 2).
No pair area brings 3 sigma plus the systematic error under the 5 mV of the
frame at every level with the present summing stage, because its top
sources alone give a sigma of 3.1 mV at 0.1 V and at VDD minus 0.1 V. Pairs
of 60 um2 a side (NMOS) and 240 um2 a side (PMOS) would bring each pair's
share to about 1 mV but raise the pad capacitance to about 600 to 700 fF,
over the 500 fF limit (doc/offset.rst, section 5). The BIASOK threshold has
the least margin of the mismatch rows: the worst of the 30 samples is 3 mV
under its bound, and a part at 3 sigma would reach about 1.68 V, still
under the lowest supply of 1.7 V.

### 1.2 Crossings

Each block's shortest bench ran once at ten crossings of process, supply,
temperature and passives (`make crossings`, recorded in doc/crossings.rst),
outside CI. Every row was met at every crossing, with these worst figures.

| Row | Worst | Crossing |
|-----|-------|----------|
| pad_leakage | 1.22 nA | sf, 1.95 V, 85 C |
| pad_cap | 171.9 fF | sf, 1.7 V, 0 C |
| gate_rise | 220.9 mV | ff, 1.95 V, 85 C, high passives |
| settling | 418 ns | sf, 1.7 V, 0 C |
| settling_fall | 472 ns | ss, 1.95 V, 0 C |
| phase_margin | 73.0 deg | ff, 1.7 V, 85 C |
| wake_time | 1100.9 ns | ss, 1.7 V, 85 C |
| wake_ready_error | 0.0075 % | sf, 1.7 V, 0 C |
| idd_active | 129.5 uA | fs, 1.95 V, 85 C |

### 1.3 Drawn core

The clamps and the input pairs are drawn by layout/clamps.py and
layout/pairs.py into build/layout. Each passes KLayout and Magic DRC, netgen
LVS and Magic's capacitance extraction in a configuration of its own. The
areas below are those that signoff reported in the same run.

| Cell | Area |
|------|------|
| clamp_n | 166.2 um2 |
| clamp_p | 173.9 um2 |
| pair_n | 88.1 um2 |
| pair_p | 318.2 um2 |

![Drawn core cells, from left clamp_n, clamp_p, pair_n and pair_p](doc/core_layout.png)

The frame plot below comes from `make frame` (the frame bench at tt, drawn
core extracted), run on the same circuit after that sign-off run.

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
at one corner runs with `make sim BENCH=settle CORNER=ss_cold`. `make
crossings` runs the shortest benches at the crossings, and `make layout-png`
draws doc/core_layout.png from the built layout.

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
| layout/ | gdstk scripts of the drawn core cells |
| bench/ | Plain ngspice testbenches, one a figure group |
| scripts/ | Sequencer netlister, capacitance and settling measurements, frame and layout plots, crossings summary |
| signoff/ | Sign-off configurations, locked limits and the pending list |
| crossings/ | Configuration of the crossing corners, outside CI |
| tests/ | pytest tests of the measurement scripts, planted faults (tests/faults) |
| doc/ | Design review, design notes and plots |
