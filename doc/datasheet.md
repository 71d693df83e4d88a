# SITAD datasheet

SITAD multiplies a 250 MHz reference by N = 22, 24, 26 or 28 into a 5.5 to 7.0 GHz clock. It
is a pre-layout design on the ASAP7 predictive FinFET models with low-threshold devices. Every
figure below names the run that made it and says whether it comes from the schematic
(transistors with junction capacitance and wire loads), the behavioural blocks fitted to the
schematic, or the model. No figure comes from an extracted layout, because no block is drawn.

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 0.70 V within 5% (0.665 to 0.735 V) |
| Junction temperature | 0 to 105 °C |
| Reference | 250 MHz through a 50 Ω source with a 10 fF pad |
| Output load | 20 fF |
| Corners signed off | tt (0.70 V, 25 °C), ss (0.665 V, 105 °C, capacitors +10%, resistors +15%), ff (0.735 V, 0 °C, capacitors -10%, resistors -15%) |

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
| 4 | Kp | 20 | Tracking proportional gain in 1/64 fine LSB a TDC step (0.3125). Acquisition uses four times this. |
| 5 | Ki | 10 | Tracking integral gain in 1/4096 fine LSB a TDC step. Acquisition uses sixteen times this. |
| 6 | lock window | 2 | Largest TDC error, in steps, that counts towards lock |
| 7 | ck2 period | 31 | One ck2 period in TDC steps, for the integer phase in ACQUIRE. The scaled phase is clipped to 8 steps, so the reset value serves every corner and is not programmed per corner. |
| 8 | hop offset | 34 | Nominal fine-code offset of one band, used until OFFSET has measured it |
| 9 | lock state offset | 0 | s_lock = M minus this |
| 10 | measured offset | | Hop offset measured in OFFSET and refined at each hop, in fine LSB (read only) |
| 11 | TDC error | | Last TDC error e = code - 8 (read only) |
| 12 | dither | 1 | Bit 0 turns on the first-order sigma-delta dither of the fine code from the integrator's fraction |
| 13 | boost | 64 | Cycles of acquisition gains after each drift hop and after a fast start |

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
the fine code on a rail. Before the first lock, a target beyond the reach of band 0 or band 63
(half the fine bank, from the band step that the final comparison measured) or 64 cycles on a
rail at either end band ends in the failure state, which sets cal_fail. Four cycles in which
neither the captured counter state nor its toggle bit moves (a stalled divider) also set
cal_fail. A valid write of N leaves the failure state and restarts the sequence.

With cfg_fast_start tied high, the code outputs show the preset band and fine code while reset is
held, and the logic enters TRACK two reference cycles after reset is released, at the
acquisition gains for the boost count. Because the preset fine code is whole, up to half an LSB
of frequency error is left to the integrator, which the boosted gains take up in about 32
cycles instead of 128.

## Performance

The rows of the specification, with their status, are in the README's results table. The
figures below are the block and model figures behind them. Runs: **CI** is the sign-off run
of `.ci/run` on 2026-12-21 (loop bench and model bench at each corner); **bands** is
`make dco-bands` on 2026-12-21. Nothing below includes mismatch.

### DCO (schematic)

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| Band 0 at fine 0 (GHz), wire_scale 1 | 12.38 | 8.51 | 16.88 | CI (model bench) |
| Band 63 at fine 96 (GHz), wire_scale 1 | 3.08 | 1.90 | 4.81 | CI (model bench) |
| Band 0 at fine 0 (GHz), wire_scale 2 | 11.60 | 7.89 | 15.99 | bands |
| Band step, mean (fine LSB), wire_scale 1 | 34.33 | 34.22 | 34.51 | CI (model bench) |
| Band step, mean (fine LSB), wire_scale 2 | 42.04 | 42.01 | 42.12 | bands |
| Band step, worst deviation from the mean (fine LSB), carries measured directly | 0.042 | 0.046 | 0.034 | CI (model bench) |
| Band step, worst deviation (fine LSB), every band, wire_scale 1 and 2 | 0.27 | 0.25 | 0.28 | bands |
| Worst overlap of adjacent bands (% of the fine range), wire_scale 1 | 64.2 | 64.3 | 64.0 | CI (model bench) |
| Worst overlap of adjacent bands (% of the fine range), wire_scale 2 | 55.9 | 56.0 | 55.8 | bands |
| Band and fine code for 6.5 GHz | 19, 34 | 5, 34 | 41, 33 | CI (loop bench) |
| Fine LSB near 6.5 GHz (MHz) | 4.55 | 7.55 | 2.80 | CI (loop bench) |
| Fit residual of the period curve (MHz) | 0.16 | 0.30 | 0.20 | CI (model bench) |
| DCO power at 6.5 GHz (mW) | 2.99 | 1.80 | 4.75 | CI (transistor run) |

### TDC, divider and loop (schematic, settling run and transistor run)

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| TDC step (ps) | 11.04 | 16.47 | 7.80 | CI (loop bench) |
| TDC code 8 boundaries (ps, stop after start) | -6.00, +5.63 | -7.07, +10.42 | -4.30, +2.89 | CI (loop bench) |
| TDC step at 0 and 105 °C (ps) | 10.78, 11.67 | 15.28, 16.47 | 7.80, 8.45 | CI (model bench) |
| Divider delay, osc edge to divided edge, osc from the DCO (ps) | 59.9 | 81.3 | 47.1 | CI (loop bench) |
| Lock rose at reference cycle (settling run, fast start a quarter step into code 10) | 34 | 34 | 34 | CI |
| Static phase error (settling run, at the boosted gains after its fast start, ps) | +2.40 | -3.77 | -3.41 | CI |
| Transistor run phase step (ps, TDC steps) | 58.2 (5.27) | 87.6 (5.32) | 40.4 (5.18) | CI |
| Reference spur at 6.5 GHz (transistor run, dBc) | -76.9 | -69.3 | -84.1 | CI |
| Power at 6.5 GHz, all blocks (transistor run, mW) | 3.114 | 1.916 | 4.891 | CI |
| of which divider (mW) | 0.020 | 0.019 | 0.022 | CI |
| of which TDC (mW) | 0.013 | 0.012 | 0.014 | CI |
| of which reference and output buffers (mW) | 0.091 | 0.080 | 0.104 | CI |
| Model against the transistor run, worst cycle (% of the step) | 8.2 | 23.5 | 2.9 | CI |

### Model

The model runs every edge of the loop with the logic itself under cocotb, on the block figures
that the model bench measured at its corner and at 0 and 105 °C.

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| Lock time from reset, worst over N and eight starting phases (us) | 2.16 | 2.04 | 2.26 | CI |
| Relock after a write of N (us) | 1.98 | 1.94 | 1.95 | CI |
| Relock after a reset in mid-run (us) | 1.92 | 1.98 | 2.01 | CI |
| Lock drops on a refused write of N | 0 | 0 | 0 | CI |
| Band hops over the 0 to 105 to 0 °C ramp, all N | 30 | 19 | 51 | CI |
| Lock drops over the ramp | 0 | 0 | 0 | CI |
| Peak phase error at a hop (output periods) | 0.058 | 0.095 | 0.044 | CI |
| Loop bandwidth over N = 22 to 28 (MHz) | 4.02 to 4.16 | 4.40 to 4.51 | 3.47 to 3.49 | CI |
| Jitter peaking, worst over N (dB) | 0.70 | 0.74 | 0.65 | CI |

Not yet given: jitter and phase noise (estimates from simulated sensitivities and device noise,
once the estimate is built), TDC linearity under mismatch, and the logic's timing after place
and route. signoff/pending lists each.

The range ends hold at the four crossings of the specification's ranges (bands, wire_scale 1
and 2): band 0 at fine 0 reaches 8.43 GHz or more and band 63 at fine 96 stays at 4.02 GHz or
less (doc/runs/dco_crossings.txt).

## Plots

Drawn by `make plots`: doc/plots/tuning_curves.png (bands, fine 0 and 96 at each corner),
doc/plots/lock_transient_1.png (CI settling run at tt) and doc/plots/lock_transient_2.png (CI
transistor run at tt).
