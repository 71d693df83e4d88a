# SITAD datasheet

SITAD multiplies a 250 MHz reference by N = 22, 24, 26 or 28 into a 5.5 to 7.0 GHz clock. It
is a pre-layout design on the ASAP7 predictive FinFET models with low-threshold devices. Every
figure below names the run that made it and says whether it comes from the schematic
(transistors with junction capacitance and wire loads), the behavioural blocks fitted to the
schematic, or the model. No analog figure comes from an extracted layout, because no analog
block is drawn. The logic is routed by the kit's stock flow, and its timing comes from that
routed and extracted layout.

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 0.70 V within 5% (0.665 to 0.735 V) |
| Junction temperature | 0 to 105 °C |
| Temperature slew | Lock is shown to hold through 0 to 105 to 0 °C in 1 ms (model bench at every corner and N, CI c95c6b8). A faster ramp can make lock fall. |
| Reference | 250 MHz through a 50 Ω source with a 10 fF pad |
| Output load | 20 fF |
| Corners signed off | tt (0.70 V, 25 °C), ss (0.665 V, 105 °C, capacitors +10%, resistors +15%), ff (0.735 V, 0 °C, capacitors -10%, resistors -15%) |

Every figure comes from runs on ideal, noiseless supplies and ground. The ring runs directly on
vdd_dco, so ripple or noise on that supply moves its frequency and adds spurs and jitter that no
figure here includes.

## Pins

| Pin | Direction | Meaning |
|---|---|---|
| ref_pad | in | reference from its source |
| rst_n | in | asynchronous reset, active low, released synchronously inside |
| reg_we, reg_addr[3:0], reg_wdata[7:0] | in | synchronous register write bus, clocked by the buffered reference |
| cfg_fast_start, cfg_preset_band[5:0], cfg_preset_fine[6:0] | in | tie-offs, the reset values of the control, preset band and preset fine registers |
| clk_out | out | output clock into 20 fF |
| lock | out | lock flag |
| cal_fail | out | calibration or stall failure |
| reg_rdata[7:0] | out | register read port, combinational on reg_addr |
| band_code[5:0], fine_code[6:0], state[2:0], tdc_err[4:0] | out | readable codes |
| vdd_dco, vdd_div, vdd_tdc, vdd_buf, vss | supply | split so that each block group's power can be read |

## Registers

Kp and Ki hold at N = 26. The PI filter scales both by 26/N, so the loop bandwidth stays near
4 MHz at every N.

| Address | Name | Reset | Meaning |
|---|---|---|---|
| 0 | N | 26 | Division ratio. An odd value or one outside 22 to 28 is refused, the old value is kept and the error flag is set. A valid write clears the flag and restarts the sequence. |
| 1 | control | cfg_fast_start | Bit 0 starts the loop in TRACK from the preset band and fine code. Reads back as {0, error flag, cal_fail, lock, fast start, state[2:0]}. |
| 2 | preset band | cfg_preset_band | Band for a fast start |
| 3 | preset fine | cfg_preset_fine | Fine code for a fast start |
| 4 | Kp | 20 | Tracking proportional gain in 1/64 fine LSB a TDC step (0.3125) at a band step of 34 LSB. Acquisition uses four times this. |
| 5 | Ki | 10 | Tracking integral gain in 1/4096 fine LSB a TDC step at a band step of 34 LSB. Acquisition uses sixteen times this. |
| 6 | lock window | 2 | Largest TDC error, in steps, that counts towards lock |
| 7 | ck2 period | 31 | One ck2 period in TDC steps, for the integer phase in ACQUIRE. The scaled phase is clipped to 8 steps, so the reset value serves every corner and is not programmed per corner. |
| 8 | hop offset | 34 | Nominal fine-code offset of one band, used for the hops and the gain scale until OFFSET has measured it. Write the measured offset of an earlier lock here before a fast start. |
| 9 | lock state offset | 0 | s_lock = M minus this |
| 10 | measured offset | | Hop offset measured in OFFSET and refined at each hop, in fine LSB (read only) |
| 11 | TDC error | | Last TDC error e = code - 8 (read only) |
| 12 | dither | 1 | Bit 0 turns on the sigma-delta dither of the fine code from the integrator's fraction, second order at the tracking gains and first order at the acquisition gains and near the bank's ends |
| 13 | boost | 64 | Cycles of acquisition gains after each drift hop and after a fast start |
| 14 | normalise | 1 | Bit 0 scales Kp and Ki by the stored band step over 34 LSB, held between 1/2 and 2. Write 0 for the register gains alone. |

## Operation

After reset the logic holds band 32 and fine code 48 and loads M = N/2 into the counter. It
searches the band by successive approximation on the counted frequency, compares the last band
with the next one and keeps the closer, then acquires phase at the acquisition gains, first on
the integer phase read from the counter and then on the TDC. In OFFSET it hops one band
towards mid code with the nominal offset and measures the real offset. In TRACK it runs the PI
filter on the TDC error and raises lock after 32 consecutive cycles with an error of at most two
steps. When the fine code passes 84 or 12 it hops one band, moves the fine code by the stored
offset in the same cycle, runs the acquisition gains for the boost count, and refines the
offset after each hop.

Lock falls after 8 consecutive cycles with an error of 7 steps or more, or after 16 cycles with
the fine code on a rail. The logic then stays in TRACK and does not search again. If lock has
not returned, write N or pulse rst_n to restart the sequence. Before the first lock, a target
beyond the reach of band 0 or band 63 (half the fine bank, from the band step that the final
comparison measured) or 64 cycles on a rail at either end band ends in the failure state, which
sets cal_fail. Four cycles in which neither the captured counter state nor its toggle bit
moves (a stalled divider) also set cal_fail. A valid write of N leaves the failure state and
restarts the sequence.

With cfg_fast_start tied high, the code outputs show the preset band and fine code while reset is
held, and the logic enters TRACK two reference cycles after reset is released, at the
acquisition gains for the boost count. Because the preset fine code is whole, up to half an LSB
of frequency error is left to the integrator, which the boosted gains take up in about 32
cycles instead of 128. While the boosted loop reads the TDC at full scale, the integrator is
held, so a divided edge that starts far from the reference edge is pulled in by the
proportional path alone, without winding the integrator up. From half a divided period the
model locked in 0.53 us at tt, 0.31 us at ss and 1.56 us at ff with N = 26
(`make model-run SEQUENCE=fast-start PHASE=0.5`), against 0.15 us from phase 0.

The start-up and mode-change sequences, with the duration of each state, the register map's
access details and a plot of each sequence, are in doc/startup.md.

## Performance

The rows of the specification, with their status, are in the README's results table. The
figures below are the block and model figures behind them. Runs: **CI c95c6b8** is the
two-core clean-clone run of `.ci/run` on c95c6b8 (2026-12-23), whose signoff run ended SIGNOFF
OPEN, on the biased DCO units, the balanced TDC read at the core's spacing and the logic with the
gain scale and the second-order dither; **bands** is `make dco-bands` on 2026-12-22; **flow**
is `make flow` on 2026-12-23; **wire** is `make wire-report` on 2026-12-23.
Nothing below includes mismatch, except the TDC under mismatch.

### DCO (schematic)

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| Band 0 at fine 0 (GHz), wire_scale 1 | 12.41 | 8.53 | 16.92 | CI c95c6b8 (model bench) |
| Band 63 at fine 96 (GHz), wire_scale 1 | 3.11 | 1.92 | 4.85 | CI c95c6b8 (model bench) |
| Band 0 at fine 0 (GHz), wire_scale 2 | 11.63 | 7.91 | 16.03 | bands |
| Band step, mean (fine LSB), wire_scale 1 | 35.61 | 35.57 | 35.86 | bands |
| Band step, mean (fine LSB), wire_scale 2 | 44.05 | 44.17 | 44.24 | bands |
| Band step, worst deviation from the mean (fine LSB), carries measured directly | 0.061 | 0.069 | 0.060 | CI c95c6b8 (model bench) |
| Band step, worst deviation (fine LSB), every band, wire_scale 1 and 2 | 0.82 | 1.08 | 0.87 | bands |
| Worst overlap of adjacent bands (% of the fine range), wire_scale 1 | 63.4 | 63.5 | 63.1 | CI c95c6b8 (model bench) |
| Worst overlap of adjacent bands (% of the fine range), wire_scale 2 | 53.3 | 52.9 | 53.1 | bands |
| Band and fine code for 6.5 GHz | 19, 41 | 5, 38 | 41, 50 | CI c95c6b8 (loop bench) |
| Fine LSB near 6.5 GHz (MHz) | 4.38 | 7.31 | 2.64 | CI c95c6b8 (loop bench) |
| Fit residual of the period curve (MHz) | 0.20 | 0.44 | 0.49 | CI c95c6b8 (model bench) |
| DCO power at 6.5 GHz (mW) | 3.05 | 1.84 | 4.86 | CI c95c6b8 (transistor run) |
| Bank-unit bias resistors' current at the 6.5 GHz code (uA) | 152.8 | 89.9 | 279.5 | bands |
| Bias resistors' effect on the band step at 6.5 GHz (%, estimate from circuit values) | +0.23 | +0.14 | +0.40 | bands |
| Bias resistors' phase noise at 1 MHz (dBc/Hz) and jitter from 4 to 100 MHz (fs rms), estimate from their thermal noise | -126.5, 8.0 | -123.6, 11.2 | -128.1, 6.7 | bands |

### TDC, divider and loop (schematic, settling run and transistor run)

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| TDC step (ps) | 11.07 | 16.53 | 7.82 | CI c95c6b8 (loop bench) |
| TDC code 8 boundaries (ps, stop after start) | -5.06, +5.43 | -8.35, +8.13 | -3.06, +4.39 | CI c95c6b8 (loop bench, pairs a reference period apart) |
| TDC step at 0 and 105 °C (ps) | 10.81, 11.73 | 15.28, 16.53 | 7.82, 8.50 | CI c95c6b8 (model bench) |
| Divider delay, osc edge to divided edge, osc from the DCO (ps) | 59.9 | 81.3 | 47.1 | CI c95c6b8 (loop bench) |
| Count excess read by the logic, DCO at the preset code, mean of two reference periods at M = 12 and at M = 14 | +1, -1 | +1, -1 | +1, -1 | direction |
| Lock rose at reference cycle (settling run, fast start a quarter step into code 10) | 34 | 34 | 34 | CI c95c6b8 |
| Static phase error magnitude (settling run, at the boosted gains after its fast start, ps) | 2.94 | 7.31 | 1.63 | CI c95c6b8 |
| Static phase error magnitude past the boost, at the tracking gains (model on the corner's TDC code edges, ps) | 1.37 | 4.27 | 1.65 | CI c95c6b8 (model bench) |
| TDC word settled after the start edge, latest over the TDC runs (ps, budget 500) | 168.4 | 224.9 | 132.4 | CI c95c6b8 (model bench) |
| TDC word's first change after the start edge, earliest over the TDC runs with stops up to eight steps early (ps, at least 0) | 38.9 | 48.8 | 32.0 | CI c95c6b8 (model bench) |
| Transistor run phase step (ps, TDC steps) | 58.1 (5.25) | 86.7 (5.25) | 41.3 (5.28) | CI c95c6b8 |
| Reference spur at 6.5 GHz (transistor run, dBc) | -82.7 | -82.1 | -82.8 | CI c95c6b8 |
| Power at 6.5 GHz, all blocks (transistor run, mW) | 3.194 | 1.970 | 5.031 | CI c95c6b8 |
| of which divider (mW) | 0.020 | 0.020 | 0.022 | CI c95c6b8 |
| of which TDC (mW) | 0.036 | 0.034 | 0.040 | CI c95c6b8 |
| of which reference and output buffers (mW) | 0.091 | 0.080 | 0.104 | CI c95c6b8 |
| Model against the transistor run, worst cycle (% of the step) | 8.1 | 8.3 | 6.1 | CI c95c6b8 |

### Model

The model runs every edge of the loop with the logic itself under cocotb, on the block figures
that the model bench measured at its corner and at 0 and 105 °C.

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| Lock time from reset, worst over N and eight starting phases (us) | 2.18 | 2.06 | 2.28 | CI c95c6b8 |
| Relock after a write of N (us) | 2.14 | 1.96 | 2.23 | CI c95c6b8 |
| Relock after a reset in mid-run (us) | 2.14 | 1.92 | 1.94 | CI c95c6b8 |
| Lock drops on a refused write of N | 0 | 0 | 0 | CI c95c6b8 |
| Band hops over the 0 to 105 to 0 °C ramp in 1 ms, all N | 35 | 16 | 59 | CI c95c6b8 |
| Lock drops over the 0 to 105 to 0 °C ramp in 1 ms | 0 | 0 | 0 | CI c95c6b8 |
| Peak phase error at a hop (output periods) | 0.063 | 0.080 | 0.052 | CI c95c6b8 |
| Loop bandwidth over N = 22 to 28 (MHz) | 3.98 to 4.14 | 4.36 to 4.55 | 3.33 to 3.46 | CI c95c6b8 |
| Jitter peaking, worst over N (dB) | 0.62 | 0.65 | 0.66 | CI c95c6b8 |

### Jitter (estimate)

Every figure in this table is an estimate from simulated sensitivities and device noise, not a
measured jitter. The impulse sensitivity comes from charge kicks on one node of the schematic
ring at the code for 6.5 GHz, with div2 and the output buffer on osc, and the device noise from
.noise with the ring held at twelve points of its cycle. The kit's model cards carry no noise
parameters, so the BSIM-CMG defaults apply. The loop's shaping uses the logic's reset gains at
N = 26, and the model run adds seeded white and flicker frequency noise of the DCO with the same
spectra to the edge-by-edge loop with the logic. Integrated from 10 kHz to 100 MHz at 6.5 GHz.

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| jitter_ps, the larger of the two below | 2.17 | 3.12 | 1.76 | CI c95c6b8 (model bench) |
| Integrated estimate, dither on | 1.30 | 2.05 | 0.86 | CI c95c6b8 (model bench) |
| of which DCO | 0.51 | 0.66 | 0.44 | CI c95c6b8 (model bench) |
| of which TDC quantization (white, step^2/12) | 0.71 | 1.11 | 0.47 | CI c95c6b8 (model bench) |
| of which fine-code quantization, dither on | 0.96 | 1.59 | 0.58 | CI c95c6b8 (model bench) |
| Fine-code quantization, dither off | 2.07 | 3.28 | 1.34 | CI c95c6b8 (model bench) |
| Model run with DCO noise, dither on (ratio to the estimate) | 2.17 (1.68) | 3.12 (1.52) | 1.76 (2.04) | CI c95c6b8 (model bench) |
| Model run with DCO noise, dither off | 4.40 | 6.89 | 3.05 | CI c95c6b8 (model bench) |
| Free-running DCO phase noise at 1 MHz (dBc/Hz) | -93.1 | -90.7 | -95.1 | CI c95c6b8 (model bench) |
| DCO flicker corner (kHz) | 651 | 401 | 747 | CI c95c6b8 (model bench) |
| Kick linearity, stray of the halved larger kicks (% of the peak, row at most 10) | 2.2 | 2.5 | 2.3 | CI c95c6b8 (model bench) |

jitter_ps, which the specification's row holds, is the larger of the integrated estimate and
the model run. The two differ because the TDC's middle code is one step wide and the DCO's own
noise is too small to spread the codes, so the loop wanders slowly across that code, which the
estimate's white quantization misses. The fine-code dither is on at reset; without it the
fine code's share alone exceeds 1 ps at every corner. The estimate takes the second-order
dither's error as two quantizers shaped twice. A floating-point model of the two stages alone,
without the logic's holds, put it at 1.46 such quantizers, so the fine-code share in the table
may stand about 17% high. The model run carries the logic's own modulator and sets jitter_ps. doc/plots/phase_noise_tt.png shows the
phase noise by source at tt.

### TDC under mismatch (schematic, ss)

The tdc_mismatch bench runs the TDC with ref_buffer and the divided-edge flop as its drivers at
eight fixed seeds, each device's threshold drawn from sigma_vt / sqrt(nfin), untrimmed. It
reads the boundaries of codes 5 to 11 to 1.6 ps at a 5 ps time step, from pairs closer together
than the core's. At the core's spacing, one reference period, the TDC measurement reads code
8's boundaries about 0.7 ps earlier at every corner, so these edges stand about that much late.

| Figure | ss | Run |
|---|---|---|
| Worst DNL over seeds and codes (LSB), seed 3, code 8, read to within 0.068 LSB | 0.278 | CI c95c6b8 |
| Worst distance of code 8's centre from zero skew (ps), seed 6 | 3.83 | CI c95c6b8 |
| Worst distance of code 8's far edge from zero skew (ps), seed 6, outer ends of the brackets | 13.55 | CI c95c6b8 |
| Bubbles in the thermometer word, every seed | 0 | CI c95c6b8 |
| Seeds, pairs | 1 to 8, 193 | CI c95c6b8 |

Before the balanced TDC, a run of seed 2 at a 3 ps step with 1.6 ps brackets read 0.488 LSB,
and at 5 ps with 0.8 ps brackets 0.440 LSB, so the bench's time step and brackets moved the
worst DNL by about 0.05 LSB. Those runs were not made again on the balanced TDC.

The loop settles anywhere inside code 8, so code 8's far edge, not its centre, bounds the
static phase error under mismatch. The settling run at seed 6 (`make settling-seed`,
doc/runs/settling_seed6_ss.txt, 2026-12-23, schematic TDC with mismatch, behavioural DCO and
dividers) locked at cycle 34 and settled at -12.4 ps, inside code 8 (-14.1 to +4.6 ps at that
seed, read at the core's spacing). The seed-2 runs above were made before every batch of the
mismatch bench was led by a lone start, which moved boundary 5 by about 1 ps and the worst
figures by under 0.05 ps.

### Coarse bank switch (schematic)

The switch bench reads each cell on the DCO's ring inverters at 6.5 GHz, on all three nodes on
one control line, with the rest of each node's banks lumped so that the ring holds its period.
The chosen width is 52 fins, which matches the fine unit's time constant.

| Switch fins | Off capacitance (fF) tt / ss / ff | On resistance (Ohm) tt / ss / ff | Effective step (fF) tt / ss / ff |
|---|---|---|---|
| 13 | 0.457 / 0.467 / 0.448 | 404 / 553 / 323 | 7.49 / 7.67 / 6.91 |
| 26 | 0.733 / 0.738 / 0.728 | 202 / 277 / 162 | 7.72 / 8.31 / 6.95 |
| 39 | 0.993 / 0.993 / 0.990 | 135 / 184 / 108 | 7.60 / 8.32 / 6.79 |
| 52 | 1.237 / 1.235 / 1.231 | 101 / 138 / 81 | 7.43 / 8.20 / 6.59 |
| 78 | 1.679 / 1.681 / 1.666 | 67 / 92 / 54 | 7.05 / 7.86 / 6.20 |
| 104 | 2.075 / 2.084 / 2.049 | 50 / 69 / 40 | 6.69 / 7.52 / 5.84 |

| Cell figure | tt | ss | ff |
|---|---|---|---|
| LSB cell (one unit) step (fF) | 7.428 | 8.197 | 6.592 |
| Thermometer cell (eight units) step (fF) | 59.46 | 65.59 | 52.80 |
| Eight LSB steps over one thermometer step | 0.99937 | 0.99977 | 0.99889 |
| LSB step over its 8.9 fF capacitor | 0.835 | 0.837 | 0.823 |

A carry misses the other band steps by step(mt) - 8 step(lb0), so the project row lsb_weight
holds the ratio within 1 +- 1/272, one fine LSB of a 34-LSB band step. Run: the switch bench
in CI c95c6b8 at each corner.

### Logic (logic bench, model on the recorded blocks)

The logic bench runs 83 cases on the model with the logic under cocotb, on the block records
of tt, ss and ff in tests/cases, and the Icarus reset test. In CI c95c6b8 every case passed
apart from the two listed misses below, and no output bit was unknown after reset. The table
gives that run's figures.

| Case | Result |
|---|---|
| Lock from reset at N = 22 to 28 on each corner's records | lock at cycles 481 to 533 of the 750 allowed, no drop after |
| Targets 3 LSB inside band 0 and band 63, on the ss and ff records | lock at cycles 428 to 469 |
| Targets 1 and 40 LSB beyond either end of the bank, on the ss and ff records | failure state with cal_fail, lock never high |
| Stalled divider, in lock and from reset | failure state with cal_fail; a write of N relocks in 511 and 490 cycles |
| Refused writes of N (27, 30, 20, 255) | N reads 26, M and lock kept, error flag set |
| Legal writes of 22 and 28 in lock | relock in 537 and 481 cycles |
| Reset in mid-run | outputs at reset values while held, relock in 516 cycles |
| Temperature ramp (0 to 105 °C and back in 1 ms at tt, the heating half at ss, the cooling half at ff) | 9, 2 and 9 hops, no lock drop, worst hop 0.058, 0.073 and 0.028 UI |
| Sweep of the target across one band at N = 22 on the ff record, 16 targets at two count phases | 32 of 32 locked, worst 2.296 us, stored offset within 1.33 LSB of the band step, no cycle on a rail |
| Heating ramps at ss and N = 28 across the carry of band 7 to 8, stored offset forced off by 0, 1 and 2 LSB either way | worst hop 0.235 UI, no lock drop |
| The same ramps with the offset 3 LSB off (listed misses, past the 2 LSB budget) | worst hop 0.33 UI at -3 LSB and 0.27 UI at +3 LSB, no lock drop |
| Reset held from time zero, with and without a clock edge (Icarus) | no unknown output bit |

### Crossings

Each block's shortest bench was run once outside CI at the four crossings of the corner ranges
(`make crossings`, doc/runs/crossings.txt, schematic, no mismatch): ss at 0 °C, ff at 105 °C
and 0.665 V, ss devices with capacitors -10% and resistors -15%, and ff devices with
capacitors +10% and resistors +15%. Every block met its row or design target at every
crossing. Band 0 at fine 0 reaches 9.01 GHz or more and band 63 at fine 96 stays at 4.05 GHz or
less, the band step at the code for 6.5 GHz lies between 34.84 and 35.88 fine LSB, the TDC step
between 8.81 and 15.23 ps with no bubble and code 8's centre within 1.34 ps of zero skew, and
the divider divides and counts at 7.7 GHz. The output buffer's edges reach 24.2 ps at ss with
fast passives, against a 25 ps target. The only resistors of the IP are the DCO's bank-unit
bias resistors, which follow rscale, so the crossings with -15% and +15% resistors cover their
spread. The run of 2026-12-22 on the biased DCO units and the balanced TDC took 1,108 s of
CPU.

### Routed logic (flow, routed and extracted)

The logic went through the kit's stock OpenROAD flow on the LVT cells, and OpenSTA timed the
routed block with OpenRCX parasitics at the slow and fast Liberty corners with a 5% derate
early and late (`make flow` on 5ee55c9, 2026-12-23, doc/runs/flow.txt; the same flow runs in
CI as the flow bench). Synthesis maps for area, and global routing reserves 80% of M2. The
README lists the steps that ran and those that did not.

| Figure | Value |
|---|---|
| Cells (logic, repair buffers and ties, without taps and fillers) | 7,215 |
| Cell area | 813 um² |
| Utilisation of the core | 45% |
| Worst setup slack, slow and fast corner | +37.9 ps and +197.1 ps |
| Worst hold slack, fast and slow corner | +22.2 ps and +44.2 ps |
| Violations after detailed routing | 0 after five passes |
| CPU of one run | 786 s, detailed routing 544 s |

The logic takes the TDC word and the divider captures at the rising edge of clk_ref, through
its own logic, so the SDC budgets them from the reference edge: the TDC word must settle within
500 ps (the model bench's tdc_word_settle row holds it, 224.9 ps at ss) and the captures within
1,200 ps. The bank lines must settle within 400 ps of the edge. The integer phase from the
counter is registered and reaches the PI filter one cycle after the TDC's error. In the flow
run of 7e01993 the worst setup path at the slow corner was the coarse thermometer line mt[2]
with its 136 fF switch load (+47.8 ps), then mt[4] (+61.7 ps) and the LSB line lb[2] with its
69 fF (+63.3 ps), and the worst path into a register ran into the band search's divider
(+122.5 ps), read from that run's routed and extracted block with OpenSTA. The run of 5ee55c9
printed its worst slacks only (+37.9 ps of setup at the slow corner), and its paths were not
listed.

### Doubled wire loads (wire)

With every local wire load doubled, the fine LSB falls by about a fifth at every corner and the
band step grows from 35 to 44 fine LSB, still inside half the fine bank. The logic scales its
loop gains by the band step that it stores, so the model's bandwidth stays at 3.23 to 3.46 MHz
at ff, 3.81 to 3.97 MHz at tt and 4.13 to 4.41 MHz at ss, and the hop error reaches 0.082 UI at
ss. Code 8's centre of the TDC, read at the core's spacing, moves by -1.42, -2.55 and -0.83 ps
at tt, ss and ff, the static phase error at ss is 8.4 ps, and under mismatch at ss code 8's far
edge reads 16.7 ps from zero skew against 20 ps. The jitter estimate at ss reads 3.53 ps,
inside the 4 ps stretch goal. Every row of the specification is met at both wire scales, apart
from logic_cells, which is digital and the same in both runs. doc/wire_load_report.md gives
each row beside CI c95c6b8 (the wire_scale 2 run of 2026-12-23 on c95c6b8).

## Plots

- doc/plots/tuning_curves.png: every band at fine 0 and 96 at each corner (bands, `make plots`).
- doc/plots/lock_transient_1.png and lock_transient_2.png: the settling run and the transistor
  run at tt of the CI run (`make plots`).
- doc/plots/startup_power_up.png: the lock transient from reset release in the model at tt,
  N = 26, with states, codes, lock and phase error (`make sequence-power-up`).
- doc/plots/ramp_hops.png: a 0 to 105 to 0 °C ramp in 1 ms at tt, N = 26, with the band hops,
  in the model (`make sequence-ramp`).
- doc/plots/phase_noise_tt.png: the phase noise by source at tt, an estimate from simulated
  sensitivities and device noise, from the CI run's model bench (`make phase-noise-plot`).
- doc/plots/flow_routed.png: the routed logic of the flow run (`make flow-plot`).
- doc/plots/startup_change_n.png, startup_refused_write.png and startup_cal_fail.png: the
  mode-change sequences of doc/startup.md, in the model.
