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
  PD ──► pd_buf ─► bias, classab (delayed; off, OUT pulled low) ◄── FASTCHG
                 bias ──► BIASOK (bias current and supply level, reset by PD_SEQ)
  CLK, PD (buffered, fast), BIASOK ─► wake_seq ──► FASTCHG, READY
```

Each clamp is a thick-oxide MOS whose channel length changes along its
width. A quarter of the width at L = 0.5 um sets the trigger, and three
quarters at L = 1 um carry the current with little leakage. The gate is tied
to its rail through about 9 kohm of res_high_po, so a full pad edge coupled
through the drain overlap lifts it by 188 mV at most at the sign-off corners
and 221 mV at the crossings, well below the clamp's threshold.

PD passes a Schmitt buffer with two outputs. The sequencer's reset takes
the fast one, and the analog power-down switches take a second one that
follows through an RC delay and a second Schmitt trigger, so any PD pulse
drops READY before an analog switch conducts. The fast one also holds the
BIASOK comparator in reset, so BIASOK falls with every reset of the
sequencer and rises exactly once after it. While PD is high a
regular-Vt header cuts the LVT output PMOS from VDD, because that device
would otherwise leak about 0.7 uA at ff_hot, and a switch cuts IBIAS from
its reference diode, so the macro takes no current from the chip's
reference and that reference may be switched off.

## 1. Results

The full results, with the pins, timing, model, sequencer, layout and
plots of the main curves, are in the datasheet, [doc/datasheet.rst](doc/datasheet.rst).
The short table below gives every row of the specification with its worst
figure over the corners tt, ss_cold and ff_hot.

The figures come from R14, the clean-clone `.ci/run` of commit 553c25b
(2026-12-24), with the BIASOK reset on PD_SEQ, the class-AB switch that
opens in power-down and the present BIASOK trip. In that run the drawn core
cells (clamp_n, clamp_p, pair_n, pair_p) were simulated as extracted by
Magic and every other block as its schematic. IBIAS comes from VDD through
a PMOS mirror of kit devices in the whole-circuit benches, so the supply
currents count it. Every row holds with IBIAS from 8 to 12 uA, and READY
stays valid outside that range (datasheet, section 4). The pending list
(signoff/pending) says why each open row is open.

| Row | Limit | Worst | Corner | Status | Source |
|-----|-------|-------|--------|--------|--------|
| pad_leakage (85 C) | at most 2 nA | 0.553 nA | ff_hot | met | extracted core |
| pad_cap | at most 500 fF | 171.7 fF | ss_cold | met | extracted core |
| gate_rise | at most 300 mV | 188.0 mV | ff_hot | met | extracted core |
| settling (0.4 to 1.4 V) | at most 1000 ns | 448.9 ns | ss_cold | met | extracted core |
| phase_margin (0 V to VDD) | at least 55 deg | 73.4 deg | ff_hot | met | extracted pairs |
| startup | at most 10 mV | 0.43 mV | ff_hot | met | extracted core |
| wake_time | at most 2000 ns | 1360.9 ns | ss_cold | met | extracted core |
| wake_ready_error | at most 0.1 % | 0.0001 % | ff_hot | met | extracted core |
| idd_active (IBIAS counted) | at most 250 uA | 152.6 uA | tt | met | extracted core |
| frame_typical | at most 5 mV | 0.34 mV | tt | met | extracted core |
| frame_corners | at most 5 mV | 1.33 mV | ff_hot | met | extracted core |
| model_agreement | at most 20 % | 13.5 % | ss_cold | met | model against extracted core |
| logic_bench | 0 failures | 0 | none | met | RTL and kit-cell netlist |
| logic_reset | 0 unknown outputs | 0 | none | met | RTL and kit-cell netlist |
| flow_setup_slack | at least 0 ns | 13.42 ns | slow | met | routed sequencer |
| flow_hold_slack | at least 0 ns | 0.161 ns | fast | met | routed sequencer |
| flow_violations | 0 | 0 | none | met | routed sequencer |
| esd_channel_current (stretch) | at least 40 mA | 0.94 mA | ss_cold | missed | extracted core |
| pd_current (stretch, CLK low, IBIAS counted) | at most 200 nA | 60.5 nA | ff_hot | met | extracted core |
| offset_mean (stretch, 0.9 V, 30 samples) | none | -0.57 mV | tt | measured | extracted pairs |
| offset_3sigma (stretch, 0.9 V, 30 samples) | none | -8.01 to 6.87 mV | tt | measured | extracted pairs |

In power-down a regular-Vt switch opens the class-AB control between the
held output gates, which took the powered-down current from 159.3 to
60.5 nA at ff_hot and from 479.2 to 192.1 nA at fs, 1.95 V, 85 C, the
worst crossing (design note 1.54). With CLK running in power-down the
current is 62.0 nA at ff_hot, because one gate stops the sequencer clock
in reset and after READY (design note 1.52).

Every row of the specification keeps at least 10 % margin at its worst
sign-off corner. The tightest are the model's agreement (13.5 % against 20
%), the phase margin (73.4 deg against 55 deg) and the gate rise (188 mV
against 300 mV). The rows of the project's own, the mismatch rows and the
crossings are in the datasheet, sections 4 to 6. The rows that bind off the
sign-off corners (the BIASOK trip, the wake-up at 8 uA and at the trip, the
READY error with a 2 us reference ramp to 12 uA at ff, 1.95 V, 85 C with
high resistors and at fs, 1.95 V, 85 C, and the powered-down current at fs,
1.95 V, 85 C) run in signoff/crossing_rows.toml, where the powered-down
current keeps only 4 % (192.1 nA against 200 nA, design note 1.54). The
pair_p input capacitance (84.1 fF against its 20 fF share of the pad budget)
is out of reach after three recorded attempts and stays open.

Six planted faults are caught in CI, each a patch in tests/faults applied
to a copy of the project:

| Fault | Block | Caught by |
|-------|-------|-----------|
| clamp_trigger_long_l | clamp_n layout | lvs (signoff/clamp_n.toml) |
| miller_unit_length | classab | phase_margin |
| miller_density | classab | bandwidth_nmos_pair and settling, with the model's figures moved |
| ready_sync_clear | wake_seq | logic_bench |
| pd_pulse_core_on_seq | pd_buf wiring | pd_pulse_out |
| biasok_sense_kept | biasok | pd_biasok_typical |

![Drawn core cells, from left clamp_n, clamp_p, pair_n and pair_p](doc/core_layout.png)

## 2. Getting started

Two commands do all the set-up on a fresh Debian machine that carries the
sky130A kit, ngspice, Yosys, OpenVAF, Icarus Verilog, the OpenROAD flow
scripts and the `signoff` command. The first runs the main job, the whole
circuit through one frame at the typical corner, and plots PAD, OUT and
READY to build/frame_tt.png.

```
make frame
```

The second installs what is missing, builds everything from source, runs
the pytest tests and then `signoff run` on every configuration in signoff/.

```
bash .ci/run
```

On a clean clone of commit 553c25b placed beside the project (run R14,
2026-12-24), `.ci/run` passed in 14.6 min wall and 89.9 min of CPU (88.3
user plus 1.6 system, from `time`) on 8 cores, with the lock check passed
and every configuration at SIGNOFF PASS but pair_p, OPEN on its listed row.
That is within the aim of 20 min wall and 100 min of CPU. R13, on commit
43e0336 with one wake run fewer, took 16.4 and 86.1 min, R12, on commit
e60d7b9, 17.1 and 99.96 min, and R11, on commit 65fa116, 20.9 and
123.3 min, so the machine's speed moves the figure by up to a quarter and
the margin to 100 min is not assured on a slow machine. The pd_biasok bench
and its fault add some 9 min of CPU and signoff/crossing_rows.toml some
8 min (doc/ci_time.rst). Most of the time goes to the wake, runt, start-up,
frame and PD pulse benches, because each counted CLK edge costs a second or
more of CPU on the sequencer's kit cells.

`make test` does the same on a machine that is already set up. One bench
at one corner runs with `make sim BENCH=settle CORNER=ss_cold`. These
targets run outside CI and write their records into doc/:

| Target | Record |
|--------|--------|
| `make plots` | the datasheet's plots (settling, phase margin, leakage, frame) |
| `make frames` | the model over every step of the input range, doc/model_frames.rst |
| `make crossings` | the shortest benches at the crossings, recorded in doc/crossings.rst |
| `make ibias` | the benches at 8 and 12 uA of IBIAS and the wake bench outside that range, recorded in doc/ibias_range.rst |
| `make layout-png` | doc/core_layout.png from the built layout |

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
| model/ | gpb_core.va, the Verilog-A model of pad and buffer |
| flow/ | The stock OpenROAD flow settings and script for wake_seq |
| layout/ | gdstk scripts of the drawn core cells |
| bench/ | Plain ngspice testbenches, one a figure group, and the sequencer's SystemVerilog testbenches |
| scripts/ | Sequencer netlister, measurements, model bench and parameter fits, logic and flow benches, plots |
| signoff/ | Sign-off configurations, locked limits and the pending list |
| crossings/ | Configuration of the crossing corners, outside CI |
| tests/ | pytest tests of the measurement and fitting scripts, planted faults (tests/faults) |
| doc/ | Datasheet, design review, design notes, records and plots |
