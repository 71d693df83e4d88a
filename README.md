# SITAD

SITAD is an all-digital PLL clock IP for the PHY base die of a wide stacked-memory interface.
It makes a 5.5 to 7.0 GHz clock (N = 22, 24, 26 or 28 times a 250 MHz reference) on the ASAP7
predictive FinFET models with low-threshold devices, at 0.7 V within 5% and 0 to 105 °C. A
three-stage inverter ring with switched-capacitor banks is the oscillator, a 16-stage
inverter-line TDC compares the reference with the divided edge, and synthesisable logic clocked
by the reference runs the band search, the PI filter, lock detection and drift tracking. Drift
tracking hops one coarse band before the fine code saturates and applies, in the same cycle, a
fine-code offset measured when the band was found.

```
 ref_in -> [ref_buffer] -clk_ref-+-> [tdc start]      tdc q[15:0] ------------------+
                                 +-> [retime: ckr]    counter state (captured) -----+-> [logic] -> band, fine
                                 +-> logic clock                                    |     |         |
                                                                                    |   lock, regs  v
 [dco] -osc-+-> [div2] -ck2-> [divcount /M] -tc-> [retime] -div-> [tdc stop]        +--------> [dco banks]
            +-> [out_buffer] -> clk_out (20 fF)
```

## Results

The table gives every row at each corner as the last CI run printed it. "Schematic" means
transistors from the circuits/ netlists, with junction capacitance and wire loads but without
layout parasitics. No block is drawn, so no figure comes from an extracted layout. The benches
behind the rows are these:

- The **loop bench** (sitad/loop.py) measures the DCO, TDC and divider at its corner and then
  runs two loop runs side by side. Its divider run, with the DCO at the preset code for
  6.5 GHz (13 ck2 periods a reference period), goes on past the part that fits the dividers
  with M = 12 for two reference periods and then M = 14 for two more. The captured states,
  read 1.2 ns after each reference edge and passed through the logic's own count module in
  Icarus, give the counter-direction rows, a mean excess of +1 with the DCO fast for M and -1
  with it slow. The settling run has the DCO, div2, divcount and the flops that capture the
  counter behavioural, fitted to the block runs, with ref_buffer, the TDC and the divided
  edge's retime_ff on transistors. It starts from a fast start a quarter of a TDC step into
  code 10 and ends five cycles and a short tail after lock rises, and the static phase error
  is read over its last ten cycles (five before the rise, inside the 32 in-window cycles that
  raise lock, and five after). The transistor run has every block on transistors for 10
  reference edges from reset release and a phase step of about five TDC steps. It gives the
  count and correction checks, the power and the spur, and the model is run from its start
  for model_error_pct.
  Each TDC measurement searches for code 8's boundaries with pairs close together, and then
  reads both from pairs a reference period apart, with start high for half of it, as the
  core sees its stops.
- The **model bench** (sitad/model_bench.py) measures the DCO with its real loads at the
  corner and at 0 and 105 °C (the extremes and the carries directly, the rest from a fitted
  curve whose residual it prints), and the TDC and divider at both temperature ends. It then
  runs the edge-by-edge model in model/ with the logic in rtl/ built by Verilator under
  cocotb: lock from reset over N and eight starting phases, a 0 to 105 to 0 °C ramp in 1 ms at
  every N, the jitter transfer at every N after a search and again after a fast start from
  the search's read-back (the loop gains scale with the stored band step), and the static
  phase error past the boost at the tracking gains. It prints when the TDC word first changes
  and when it has settled after the start edge, with stops up to eight steps early, for the
  logic's input timing. It also makes the jitter estimate (sitad/jitter.py):
  the impulse sensitivity of the schematic ring from charge kicks in one transient, the device
  noise from .noise with the ring held at twelve points of its cycle, the loop's shaping, and
  a run of the model with seeded DCO noise of the same spectra.
- The **logic bench** (sitad/logic_bench.py) runs the logic under cocotb around the model on
  the block records in tests/cases (lock at every N and corner, targets beyond and just inside
  the bank, a stalled divider, refused and legal writes of N, reset in mid-run and temperature
  ramps) and the Icarus reset test, and prints the failed checks and the unknown output bits.
  It also sweeps the target across one band at N = 22 on the ff record, and runs heating ramps
  at ss and N = 28 across a carry with the stored hop offset forced off by 1 to 3 LSB.
  Fast starts with the divided edge 4 steps before, on and 4 steps after the centre of the
  TDC's half-period window, where the word reads an in-range error half a period from lock,
  run on each corner's record.
  The records are the model bench's block figures at tt, ss and ff (`make cases`), each with a
  digest of circuits/ that the bench and a unit test hold to the circuits.
- The **tdc_mismatch bench** (sitad/tdc_mismatch.py) runs the TDC with its real drivers at
  eight fixed seeds at ss, with each device's threshold drawn from sigma_vt / sqrt(nfin), and
  prints the worst DNL and the worst distance of code 8's centre and of its far edge from zero
  skew. It reads its pairs at its own spacing, where the boundaries stand about 0.7 ps later
  than at the core's.
- The **switch bench** (sitad/switch.py) sweeps the coarse LSB cell's switch from 13 to 104
  fins on the DCO's ring inverters at 6.5 GHz and prints its off-capacitance, on-resistance and
  effective step, and eight LSB steps over one thermometer cell's step for the cells as built.

Runs:
- **CI**: `HOME=<empty folder> taskset -c 0,1 .ci/run` on a clean clone of c95c6b8,
  2026-12-23, on two cores of this 8-core machine, as on a small CI machine. Its `make check`
  passed 880 tests with one listed miss (xfail) and its `signoff run -j 2 signoff/sitad.toml`
  ended SIGNOFF OPEN: spec passed 43 of 44 items, the one that failed (logic_cells) is in
  signoff/pending, and all four planted faults were caught. It took 45.4 minutes of wall time
  (2,725 s) and 5,247 s of CPU, with the flow and its fault. The wire_scale 2 run ran on four
  other cores of the machine at the same time. See the table of counts and CPU below the
  results.
- **bands**: `make dco-bands` (each corner and wire scale as its own run), 2026-12-22, on the
  biased bank units, every band at fine 0 and every eighth band at
  fine 96 at tt, ss and ff and at wire_scale 1 and 2, and the range ends at the four crossings
  (doc/runs/dco_*).
- **flow**: `make flow` (sitad/flow.py, doc/runs/flow.txt) on 5ee55c9, 2026-12-23, the logic
  through the kit's stock OpenROAD flow and timed after routing and extraction at the slow and
  fast Liberty corners with a 5% derate, 786 s of CPU. CI runs the same bench.
- **crossings**: `make crossings`, 2026-12-22, every block's shortest bench at the four
  crossings of the corner ranges (doc/runs/crossings.txt) on the biased DCO units and the
  balanced TDC, 1,108 s of CPU.
- **wire**: the wire_scale 2 run of `make wire-report` (its signoff command, on c95c6b8,
  2026-12-23, on four cores beside the CI), every row again with every wire load doubled, set
  beside the CI run by `make wire-doc` (doc/wire_load_report.md).
- **direction**: the loop bench's DCO fit and divider run alone (`measure_dco` and
  `measure_divider` in sitad/loop.py) on the code of b569b29 at tt, ss and ff, 2026-12-22,
  and at tt the divider run and the two-run direction check of f0b2d2b beside it for the CPU
  comparison.
- **release**: `signoff run -j 8 signoff/sitad.toml --release` on a clean clone of d87a073
  after `make setup cosim`, 2026-12-22, on eight cores, 1,205 s of wall time and 5,627 s of
  CPU. It ended SIGNOFF FAIL: spec passed 41 of 43 items, and the two that failed are
  model_agreement at ss (23.6%) and logic_cells (6,575 cells), the two rows open in
  signoff/pending, which a release counts as failures. The lock check and all four faults
  passed. It was not run again on later designs.

| Row | Limit | tt | ss | ff | From | Status |
|---|---|---|---|---|---|---|
| range_low | at most 5.5 GHz | 3.11 | 1.92 | 4.85 | schematic DCO with its loads (model bench) | met |
| range_high | at least 7.0 GHz | 12.41 | 8.53 | 16.92 | schematic DCO with its loads (model bench) | met |
| band_overlap | at least 25% | 63.4 | 63.5 | 63.1 | schematic DCO with its loads (model bench) | met |
| lock_typical | at least 1 | 1 | | | settling run and transistor run | met |
| lock_corners | at least 1 | 1 | 1 | 1 | settling run and transistor run | met |
| static_phase_error | at most 20 ps | 2.94 | 7.31 | 1.63 | settling run, at the boosted gains | met |
| reference_spur | at most -35 dBc | -82.7 | -82.1 | -82.8 | schematic, transistor run | met |
| power | at most 30 mW (tt) | 3.19 |  |  | schematic, transistor run | met |
| model_agreement | at most 20% | 8.1 | 8.3 | 6.1 | model against the transistor run | met |
| lock_time | at most 3 us | 2.18 | 2.06 | 2.28 | model | met |
| ramp_lock | at most 0 drops | 0 | 0 | 0 | model | met |
| hop_error | at most 0.25 UI | 0.063 | 0.080 | 0.052 | model | met |
| jitter | at most 5 ps | 2.17 | 3.12 | 1.76 | estimate from simulated sensitivities and BSIM-CMG default device noise, model | met |
| jitter_stretch | at most 4 ps (stretch) | 2.17 | 3.12 | 1.76 | estimate, as above | met |
| peaking_stretch | at most 1 dB (stretch) | 0.62 | 0.65 | 0.66 | model, worst over N | met |
| tdc_dnl | at most 0.5 LSB (ss) |  | 0.278 |  | schematic TDC, eight mismatch seeds, codes 5 to 11 (tdc_mismatch bench) | met |
| logic_bench | 0 failures | 0 | | | logic bench, model on the recorded blocks of tt, ss and ff | met |
| logic_reset | 0 unknown outputs | 0 | | | Icarus reset test of the logic bench | met |
| logic_setup_slack | at least 0 ps | +37.9 |  |  | routed and extracted logic, worst of the slow and fast Liberty corners (flow bench) | met |
| logic_hold_slack | at least 0 ps | +22.2 |  |  | routed and extracted logic, as above (flow bench) | met |
| logic_route | 0 violations | 0 | | | detailed router and its checker (flow bench) | met |
| counter_direction_slow (project) | -1.25 to -0.75 | -1 | -1 | -1 | schematic divider driven by the DCO, logic's count module | met |
| counter_direction_fast (project) | 0.75 to 1.25 | +1 | +1 | +1 | schematic divider driven by the DCO, logic's count module | met |
| hop_inside_fine_bank (project) | at most 48 LSB | 35.26 | 34.98 | 36.02 | schematic DCO around the preset band (loop bench) | met |
| band_step_deviation (project) | at most 1 LSB | 0.061 | 0.069 | 0.060 | schematic DCO, carries measured directly (model bench) | met |
| band_step_deviation_ff (project) | at most 1 LSB (ff) |  |  | 0.060 | as above, the planted slip's row | met |
| loop_bandwidth (project) | 3 to 5 MHz | 3.98 to 4.14 | 4.36 to 4.55 | 3.33 to 3.46 | model, N = 22 to 28 | met |
| lsb_weight (project) | 0.9964 to 1.0036 | 0.99937 | 0.99977 | 0.99889 | schematic coarse cells on the DCO's ring inverters (switch bench) | met |
| lsb_weight_tt (project) | 0.9964 to 1.0036 (tt) | 0.99937 |  |  | as above, the planted slip's row | met |
| tdc_code8_centre (project) | at most 20 ps (ss) |  | 3.83 |  | schematic TDC, eight mismatch seeds (tdc_mismatch bench) | met |
| tdc_code8_edge (project) | at most 20 ps (ss) |  | 13.55 |  | as above, code 8's far edge | met |
| tdc_word_settle (project) | at most 500 ps | 168.4 | 224.9 | 132.4 | schematic TDC at 0 and 105 °C (model bench), the SDC's budget | met |
| tdc_word_hold (project) | at least 0 ps | 38.9 | 48.8 | 32.0 | schematic TDC at 0 and 105 °C with stops up to eight steps early (model bench), the SDC's minimum input delay | met |
| static_phase_error_tracking (project) | at most 20 ps | 1.37 | 4.27 | 1.65 | model past the boost, on the corner's TDC code edges | met |
| logic_target_sweep (project) | 0 failures | 0 | | | logic bench, 32 targets across one band at N = 22, ff record | met |
| logic_forced_offsets (project) | 0 failures | 0 | | | logic bench, ramps at ss and N = 28 with the offset up to 2 LSB off | met |
| isf_linearity (project) | at most 10% | 2.2 | 2.5 | 2.3 | schematic DCO, kicks of two sizes (jitter estimate) | met |
| isf_fit (project) | at most 5% | 0.02 | 0.13 | 0.28 | schematic DCO, kicked edges against the settled period | met |
| logic_cells (project) | at most 4,500 cells | 7,215 |  |  | routed logic, the design review's target (flow bench) | missed, pending |
| loop_work (project) | at most 66.4 | 50.35 | 47.62 | 64.23 | time points times devices, 1e6 (loop bench) | met |
| model_work (project) | at most 30.8 | 27.95 | 25.65 | 26.11 | time points times devices, 1e6 (model bench) | met |
| model_cycles (project) | at most 1,700,000 | 1,656,650 | 1,655,920 | 1,658,490 | reference cycles (model bench) | met |
| switch_work (project) | at most 1.97 | 1.788 | 1.788 | 1.788 | time points times devices, 1e6 (switch bench) | met |
| tdc_mismatch_work (project) | at most 16.5 (ss) |  | 15.10 |  | time points times devices, 1e6 (tdc_mismatch bench) | met |
| logic_cycles (project) | at most 712,000 | 642,254 |  |  | reference cycles (logic bench) | met |
| flow_cells (project) | at most 7,240 cells | 7,215 |  |  | routed cells (flow bench) | met |

The settling run ends at cycle 39, inside the 64 cycles of acquisition gains that follow its
fast start, so its static phase error is read at the boosted gains. The model bench reads it
past the boost at the tracking gains, on the TDC's code edges measured at the corner
(static_phase_error_tracking). No transistor run reads it there, because a run past the boost
would cost about 600 s of CPU a corner more.

Every unmet or unbuilt row stands in signoff/pending with its reason. The model agreement is
met at every corner since the bank units hold their inner nets while off (design review R33);
doc/failures.md records the earlier attempts.

In the same CI run on two cores each bench printed its work:

| Bench | Corner | Time points | Points x devices (1e6) | Cycles or cells |
|---|---|---|---|---|
| loop | tt | 79,613 | 50.35 | |
| loop | ss | 74,411 | 47.62 | |
| loop | ff | 108,481 | 64.23 | |
| model | tt | 54,639 | 27.95 | 1,656,650 cycles |
| model | ss | 49,946 | 25.65 | 1,655,920 cycles |
| model | ff | 50,960 | 26.11 | 1,658,490 cycles |
| switch | tt, ss, ff | 150,206 each | 1.788 each | |
| tdc_mismatch | ss | 31,011 | 15.10 | |
| logic | none | | | 642,254 cycles |
| flow | none | | | 7,215 cells |

The run's CPU per bench was not collected; the whole run took 5,247 s of CPU, against 5,244 s
for the CI of 7075470 with smaller counts, which shows again how far the host moves the
seconds. The model bench grew most: every TDC measurement now reads code 8's boundaries from
one transient of pairs a reference period apart, about 4 more a measurement, and the model
bench makes two. Its budget was set again from the benches' counts with 10% headroom
(signoff/sitad.toml); a run that fills every budget would take about 54 minutes at this run's
rate.

The seconds move with the host: the same benches took 7,819 s and 10,020 s of CPU in two
clean-clone runs on eight cores a day apart, and one fixed DCO deck took 6.4 s alone at midday
and 10.4 to 12.1 s later the same day with the machine half idle. So `.ci/run` prints its CPU
and wall time without judging them, and project rows hold each bench's counted work instead
(see Commands).

The logic through the stock flow (`make flow` on 5ee55c9, 2026-12-23, doc/runs/flow.txt) is
routed with no violation and meets setup and hold at both corners: +37.9 ps of setup slack at
the slow corner and +197.1 ps at the fast one, and +22.2 ps of hold slack at the fast corner,
with the 5% derates. The flow ran synthesis at the slow Liberty corner with Yosys's prefix
adders and ABC's area script, the floorplan at 45% utilisation with taps and the power grid,
pin and global placement, `repair_design`, detailed placement, the clock tree with setup and
hold repair at the slow and fast corners, global routing with 80% of M2 reserved and its
antenna check, detailed routing with its DRC checker, fill, OpenRCX extraction and OpenSTA at
both corners with the 5% derate. It did not run the stock setup repair at the floorplan, the
finish stage and GDS merge, KLayout DRC, IR drop, the metrics reports or the flow's `make lvs`,
which fails as installed. The routed logic holds 7,215 cells in 813 um² of cell area, against
the design review's target of 4,500 (row logic_cells, in signoff/pending). One run took 786 s
of CPU, 544 s of it in detailed routing. The flow is the CI's flow bench, and the planted
layout slip (fault_layout, tests/faults/layout_setup_repair_dropped.patch, the setup repair
left out after the clock tree) is caught after the tree, before routing, at -127.8 ps of setup
slack at the slow corner in 164 s of CPU (a patched copy, 2026-12-22).

With every wire load doubled (doc/wire_load_report.md) the fine LSB falls by about a fifth at
every corner, and the band step in fine LSB grows by as much. The logic scales Kp and Ki by the
band step that it stores at OFFSET (or finds in the OFFSET register after a fast start), so the
model's bandwidth stays at 3.20 to 4.37 MHz over the corners and N, and every row of the
specification is met at both wire scales. The TDC's start and stop sides carry their wire alike,
so code 8's centre moves by under 2.3 ps between the wire scales, and the transistor run at ss
starts as it does at wire_scale 1. The jitter estimate at ss reads 4.25 ps, over the 4 ps
stretch goal, and the model bench's work at ss passes CI's budget; signoff/pending lists both.

The planted slips were caught in the same run: fault_circuit_model
(tests/faults/dco_mt_ninth_unit.patch, a ninth unit in every thermometer cell of the DCO) by
band_step_deviation_ff in a rerun of the model bench at ff, fault_circuit
(tests/faults/dco_lb0_two_units.patch, a second unit in the LSB cell) by lsb_weight_tt, and
fault_logic (tests/faults/hop_offset_sign.patch, the hop offset applied with the wrong sign) by
logic_bench, and fault_layout (tests/faults/layout_setup_repair_dropped.patch, the setup repair
left out after the clock tree) by logic_setup_slack, at -127.8 ps after the tree, where the flow
bench stops before routing.

Other figures of the same CI run are given in doc/datasheet.md. The band records at
wire_scale 2 keep a worst band-step deviation of 0.28 fine LSB and an overlap of 55.8% or more
at every corner, with a band step of 42.1 fine LSB against the 48 the hop rule allows.

The loop was closed on behavioural blocks first and the blocks were swapped to transistors one
at a time (`make loop-swaps CORNER=tt`, doc/runs/loop_swaps_tt.txt). The record was made
again on the current design on 2026-12-23. Both swaps locked at cycle 34, with static phase
errors of -3.15 ps (DCO, dividers, ckr and captures behavioural) and -2.42 ps (DCO alone
behavioural).

## Tools

You need the machine's ngspice 45 (with the ASAP7 BSIM-CMG OSDI model), Verilator 5,
Icarus Verilog 13, Yosys, Python 3.11 and `signoff`, the project's sign-off command.
requirements.txt pins the Python packages, among them cocotb 2.1, which drives the logic under
the model. `signoff run signoff/sitad.toml` judges every row of the specification at the
typical, slow and fast corners. Its last line is the verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failing item is listed in signoff/pending, with its reason.

## Commands

Set up and run the typical-corner loop, printing its figures. From a fresh clone it took 23
minutes of wall time and about 2,100 s of CPU on 2026-12-21, on this 8-core machine with other
runs beside it:

```
make loop CORNER=tt
```

Set up and pass the tests, the command that `.ci/run` calls. From a fresh clone it took 132 s
of wall time on 2026-12-22, the Python environment and the logic library included:

```
make check
```

`make check` makes the Python environment from requirements.txt, builds the co-simulation
library of the logic with `ngspice vlnggen`, and runs the unit tests in tests/, the logic's
Icarus testbenches among them. `.ci/run` then runs `signoff run -j` on every configuration in
signoff/ with the cores that it may use (so `taskset -c 0,1 .ci/run` runs it on two), prints
signoff/pending, and prints its CPU total and wall time. It does not judge the seconds, because
the same simulations cost up to twice the CPU on a busy host.

Each bench prints its work as counts instead, and project rows in signoff/sitad.toml hold
every count to a budget:

| Figure | Bench | Counts |
|---|---|---|
| spice_point_devices_e6 | loop, model, switch, tdc_mismatch | accepted time points of each ngspice run (the rows of an operating point or a .noise) times its BSIM-CMG devices after subcircuit expansion, summed over the bench's runs, in units of 1e6 |
| spice_runs, spice_points | as above | the runs and their time points, printed only |
| reference_cycles | model, logic | reference cycles that the model simulated with the logic under cocotb |
| cells | flow | cells of the routed logic, standard and tie cells without taps and end caps |

Every run's deck gets a reading of ngspice's accepted time points after each analysis, and a
run whose log lacks it fails. The budgets are the counts of a measured run with 10% headroom,
chosen so that `.ci/run` with the flow and its four planted faults stays under 100 minutes on
two cores.

Other targets:

| Target | Runs |
|---|---|
| `make model CORNER=tt` | the model bench at one corner outside signoff |
| `make dco-bands` | the DCO band records at every corner and wire scale, and the crossings |
| `make plots` | the tuning curves and the lock transients of the last signoff run at tt |
| `make loop-full CORNER=tt` | all 80 cycles of the loop on transistors, recorded in doc/runs |
| `make loop-swaps CORNER=tt` | the blocks swapped to transistors one at a time |
| `make cases` | the model bench's block figures at tt, ss and ff into tests/cases, with the digest of circuits/ |
| `make settling-seed SEED=6` | the settling run at ss with mismatch at one seed, recorded in doc/runs |
| `make crossings` | every block's shortest bench at the four crossings, recorded in doc/runs/crossings.txt |
| `make phase-noise-plot` | the phase noise by source at tt from the last model bench run |
| `make rtl-test`, `make rtl-lint`, `make rtl-synth` | the Icarus testbenches, lint and synthesis of the logic |
| `make model-run N=24 CORNER=ss SEQUENCE=lock` | one start-up or mode-change sequence on the model, printing its progress and drawing its trace (below) |
| `make sequence-power-up`, `sequence-change-n`, `sequence-refused-write`, `sequence-cal-fail`, `sequence-ramp` | the plots of doc/startup.md and the datasheet's temperature ramp |
| `make flow` | the logic through the stock OpenROAD flow, timed after routing (about 26 minutes on one thread) |
| `make flow-plot` | the routed logic of the last `make flow` as doc/plots/flow_routed.png |
| `make wire-report` | every row again at wire_scale 2, beside the last whole signoff run, into doc/wire_load_report.md |
| `make wire-doc` | doc/wire_load_report.md again from the two kept reports |
| `make signoff` | `signoff run signoff/sitad.toml` |

### Running the model

`make model-run` runs the edge-by-edge model with the logic from rtl/ under cocotb on a
corner's block record in tests/cases, with no bench and no simulator but Verilator. For
example:

```
make model-run N=24 CORNER=ss RAMP=0:105:200us SEQUENCE=lock
.venv/bin/python -m model.run --n 24 --corner ss --ramp 0:105:200us --sequence lock
```

It prints each change of state, lock, M and band as it happens and a summary every 10 us,
then the state durations, the lock time, the hops and the peak phase error, and draws the trace
to runs/model_run/SEQUENCE_CORNER_nN/trace.png. SEQUENCE is lock, change-n, refused-write,
cal-fail or fast-start, and TEMP, WRITE, HOLD and PHASE are described in doc/startup.md. A run
of a few microseconds takes about 5 s of wall time, a 1 ms ramp about 20 s, and the first run
builds the logic in about 33 s of CPU. A bad argument (an odd N, a corner without a record, a
garbled ramp) stops the run with one line and exit code 2.

## Layout

| Folder | Contents |
|---|---|
| circuits/ | one ngspice subcircuit per block, and pll_core.sp, which wires them |
| circuits/behavioural/ | behavioural DCO and divider for the settling run |
| rtl/ | the logic in SystemVerilog, and the generated co-simulation wrapper |
| flow/ | the stock flow's configuration, the SDC and the timing script for the logic |
| model/ | the edge-by-edge model and its cocotb runner |
| sitad/ | benches and measurements in Python (sitad/loop.py, sitad/model_bench.py, sitad/dco.py) |
| tests/ | unit tests, the logic's Icarus testbenches (tests/rtl), planted faults (tests/faults) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the datasheet, the start-up guide, the design review, the design failures, the wire-load report, run records and plots |
