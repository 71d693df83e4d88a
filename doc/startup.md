# Start-up and mode changes

SITAD brings itself from reset to lock without help. The logic runs on the buffered reference
(clk_ref, 250 MHz, one cycle every 4 ns), searches the band on the counted frequency, acquires
phase, measures the hop offset and then tracks. You release reset, and if you want another
ratio than N = 26 you write it. Lock rises about 2 us after the release at every corner and N.

Every figure in this guide comes from the model, the edge-by-edge model of the DCO, divider
and TDC run against the logic from rtl/ under cocotb, on the block records in tests/cases
(schematic block runs at tt, ss and ff, each at its corner's temperature: 25, 105 and 0 °C).
The runs are on the block records with the TDC boundaries read at the core's spacing
(2026-12-23), whose TDC measurement reads both code-8 boundaries from pairs a reference
period apart, as the core sees its stops. No figure here comes from a transistor run of the loop or
from an extracted layout. Each figure names the make target that made it, and every such run
took about 3 s of wall time and 3 s of CPU, after a first build of the logic for cocotb of
about 15 s of CPU.

## Power-up and reset

Hold rst_n low while the supplies come up. Reset acts at once, without a clock edge, and while
rst_n is low the outputs are held at these values:

| Output | Value in reset |
|---|---|
| band, fine code | 32 and 48, or the preset band and fine code with cfg_fast_start tied high |
| div_m | 13 (N = 26) |
| lock, cal_fail | 0 |
| reg_rdata | 0 |

The DCO runs at the reset code from the moment its supply is up. The reference must run
before you release reset, because the release is synchronised to clk_ref and takes effect on
the second rising edge after rst_n rises. The registers stay in reset until then, so a write
is taken on the third rising edge after the release at the earliest, and one presented
earlier is lost. The model presents its write of N just after that third edge.

## What the logic does in each state

The state can be read in bits 2 to 0 of the control register. The durations below were
measured in `make sequence-power-up` (N = 26 at tt), where lock rose 1.96 us after the release.

| Code | State | What the logic does | Cycles | Time from release (us) |
|---|---|---|---|---|
| 0 | START | Holds the reset codes for 16 cycles and waits until the counter is seen to run | 19 | 0 to 0.08 |
| 1 | SEARCH | Finds the band by six successive-approximation steps on the count (settle 4 cycles, then 16 or 32), compares the last band with the one above over 64 cycles each and keeps the closer, then divides its last count by the band step for a starting fine code | 294 | 0.08 to 1.26 |
| 2 | ACQUIRE | Runs the PI filter at the acquisition gains (four times Kp, sixteen times Ki), first on the integer phase from the counter and then on the TDC, and averages the applied fine code over 32 unsaturated cycles | 78 | 1.26 to 1.57 |
| 3 | OFFSET | Hops one band towards mid code with the nominal offset and measures the real offset from the mean code before and after | 65 | 1.57 to 1.83 |
| 4 | TRACK | Runs the PI filter at the tracking gains, raises lock after 32 consecutive cycles with an error of at most the lock window, hops a band when the fine code passes 84 or 12 | 32 to lock | 1.83 to 1.96, then on |
| 5 | FAIL | Holds the codes and stops the loop, with cal_fail high and lock low | until a write of N or reset | |

SEARCH always takes 294 cycles and OFFSET 65. ACQUIRE first steers the integer phase until it
has stayed within one ck2 period for four cycles, and then averages on the TDC for at least 64
and at most 127 cycles, so it sets most of the spread in lock time. The table below gives the
lock time from the release, and the cycles spent in ACQUIRE, for one starting phase (the divided
edge on the reference edge at the reset codes) at three values of N. The model bench's lock_time
row takes the worst of eight starting phases at every N instead, and read 2.18, 2.06 and 2.28 us
at tt, ss and ff in the CI of 7075470, before the boundaries were read at the core's
spacing.

| N | tt (us) | ss (us) | ff (us) | ACQUIRE cycles, tt / ss / ff |
|---|---|---|---|---|
| 22 | 1.972 | 1.980 | 2.016 | 81 / 83 / 92 |
| 26 | 1.956 | 1.932 | 2.256 | 78 / 72 / 153 |
| 28 | 1.980 | 1.920 | 1.940 | 83 / 68 / 73 |

Runs: `make model-run SEQUENCE=lock N=n CORNER=c HOLD=1us`. The lock sequence settles for 1 us
after lock rises and then holds for HOLD, and over those 2 us the peak phase error was 7.4 ps at
tt, 10.5 ps at ss and 5.5 ps at ff (N = 26), on the block records with the TDC boundaries read
at the core's spacing (2026-12-23).

![Power-up at tt, N = 26](plots/startup_power_up.png)

Once locked, the loop follows temperature by itself through 0 to 105 to 0 °C in 1 ms, the ramp
that the model bench runs at every corner and N and the slew that the datasheet's operating
conditions give. A run such as `make model-run N=24 CORNER=ss RAMP=0:105:200us` locks at 0 °C
and then heats to 105 °C in 200 us. In that one run the loop hopped down two bands, lock never
fell, and the worst error after a hop was 0.065 UI (on the block records with the TDC boundaries
read at the core's spacing, 2026-12-23).

## Changing N

Write the new ratio to register 0. A valid value (22, 24, 26 or 28) restarts the sequence on
the edge that takes the write. Lock falls on that edge, M changes to N/2 on the same edge, the
codes go back to band 32 and fine 48 (or to the preset codes, see below), and the whole
sequence from START runs again. Writing the value already held restarts it too. The gains are
scaled by 26/N inside the PI filter, so you need not change Kp or Ki with N.

The gains are also scaled by the band step in fine LSB that the logic stores, over 34 LSB, the
step at which Kp and Ki hold. The loop gain follows the fine LSB in hertz, which the wire loads
move by about a fifth while the band step in hertz stays within 3%, so the step in LSB tells the
logic how far the fine LSB has moved. The stored step is the OFFSET register until OFFSET
measures it, and the measured one from then on, refined after every hop. The scale is held
between 1/2 and 2 and reaches the gains within 24 cycles of a change. Write 0 to register 14
to run at the register gains alone, for example during bring-up.

While lock is low, clk_out keeps running, but its frequency moves through the bands of the
search, so the clock must not be used until lock rises again.

| Write | tt (us) | ss (us) | ff (us) |
|---|---|---|---|
| N = 26 to 22, from the edge that took the write to lock | 2.144 | 1.956 | 2.228 |

Runs: `make sequence-change-n` at tt, and `make model-run SEQUENCE=change-n N=26 CORNER=c HOLD=1us`
at ss and ff.

![Change of N from 26 to 22 at tt](plots/startup_change_n.png)

## Refused writes

An odd value, or one outside 22 to 28, is refused. The register keeps its old value, the error
flag (control bit 6) is set, and nothing else happens: the sequence is not restarted and lock
stays up. The flag is cleared by the next valid write of N or by reset.

In `make sequence-refused-write` the value 27 was written in lock at tt. N then read back 26,
the control register read 0x54 (error flag 1, lock 1, state TRACK), and lock did not fall in
the 1 us that followed. The logic bench checks the same for 27, 30, 20 and 255.

![Refused write of 27 at tt](plots/startup_refused_write.png)

## Fast start from preset codes

If you know a code for your N, for example one read back from an earlier lock in the band and
fine registers, you can skip the search. Tie cfg_fast_start high and cfg_preset_band and
cfg_preset_fine to the code, or write the control, band and fine registers and then N. A fast
start runs no OFFSET state, so the hops and the loop gains take the band step from the OFFSET
register. Read MEASURED back from the same earlier lock, write it to OFFSET, and then write N,
which restarts the sequence with it. At the reset value of 34 the loop runs at the register
gains, which at doubled wire loads leaves the bandwidth about a fifth low. The bank
lines show the preset code while reset is held, and two cycles after the release (or on the edge
that takes the write of N) the logic enters TRACK with the acquisition gains on for the boost count (64 cycles).
A preset fine code above 96 is taken as 96. Note that a write of the control, band or fine
register does not restart the sequence on its own.

The TDC reads no more than eight steps either way (about 88 ps at tt), so a divided edge that
starts farther from the reference edge is pulled in at the clipped error. While the boosted loop
reads full scale the integrator is held, so it does not wind up during the pull-in, and the
phase settles without an overshoot once it enters the TDC's range. The hold ends with the boost.
With the preset at the code nearest 6.5 GHz (band 19, fine 41 at tt) the lock time depends on
where the divided edge lies at the release, as a fraction of the 4 ns divided period:

| Start phase | 0 | 0.125 | 0.25 | 0.375 | 0.5 | 0.625 | 0.75 | 0.875 |
|---|---|---|---|---|---|---|---|---|
| Lock time at tt, N = 26 (us) | 0.152 | 0.220 | 0.292 | 0.360 | 0.564 | 0.364 | 0.288 | 0.212 |
| Peak phase error with lock high (ps) | 7.0 | 7.1 | 7.4 | 19.6 | 10.1 | 6.7 | 6.2 | 6.2 |

Runs: `make model-run SEQUENCE=fast-start N=26 CORNER=tt PHASE=p HOLD=1us` on the block
records with the TDC boundaries read at the core's spacing (2026-12-23). At phase 0 the lock
time was 0.152 us at ss and 0.156 us at ff, and at phase 0.5 it was 0.308 us at ss and 1.656 us
at ff.
Every start phase locks well inside the specification's 3 us in the model. Near phase 0.5 the
divided edge lies in the TDC's half-period window, where the word reads an in-range error of
the wrong sense; the logic then steers by the integer phase from the counter and counts no
cycle towards lock until the edge is within one count of the reference.

## Calibration failure

The logic enters FAIL and raises cal_fail in three cases:

- At the end of the search, the target lies beyond the reach of band 0 or band 63 (half the fine
  bank, from the band step that the final comparison measured).
- Before the first lock, the fine code sits on a rail of band 0 or band 63 for 64 cycles.
- In any state but FAIL, four cycles pass in which neither the captured counter state nor its
  toggle bit moves (a stalled divider or DCO).

In FAIL the codes are held, the loop is stopped and lock stays low. You leave it with a valid
write of N, which clears cal_fail and restarts the sequence, or with reset. A target beyond the
bank fails again unless its cause has gone, so write an N that the bank reaches or change what
moved the DCO.

`make sequence-cal-fail` shifts the tt band curves so that N = 22 needs band 63 and fine 136,
40 LSB beyond the slow end of the bank. The search ended in FAIL 1.236 us after the release
(288 cycles, at the end of the final comparison), and a write of N = 28 brought lock back
2.000 us after the write. The same run at ss and ff failed at the same cycle and relocked in
2.048 and 2.148 us. At the other end, with N = 28 needing band 0 and fine -40 and a write of
N = 22 afterwards, the logic failed at the same cycle and relocked in 1.980 us
at tt, ss and ff (`make model-run SEQUENCE=cal-fail N=28 CORNER=c HOLD=1us`).

![Calibration failure at tt and the write of N that leaves it](plots/startup_cal_fail.png)

## Register map

Writes are taken on the rising edge of clk_ref with reg_we high. Reads are combinational on
reg_addr. While rst_n is low every read returns 0 and writes are ignored. Address 15 reads 0.

| Address | Name | Width | Reset | Access | Meaning |
|---|---|---|---|---|---|
| 0 | N | 5 | 26 | read, write | Division ratio. A valid write restarts the sequence, an invalid one is refused and sets the error flag |
| 1 | CONTROL | 1 written, 7 read | cfg_fast_start | read, write | Write: bit 0 fast start. Read: {0, error flag, cal_fail, lock, fast start, state[2:0]} |
| 2 | BAND | 6 | cfg_preset_band | read, write | Write: preset band for a fast start. Read: the band in force |
| 3 | FINE | 7 | cfg_preset_fine | read, write | Write: preset fine code for a fast start. Read: the fine code in force |
| 4 | KP | 8 | 20 | read, write | Tracking proportional gain in 1/64 fine LSB a TDC step at N = 26 and a band step of 34 LSB |
| 5 | KI | 8 | 10 | read, write | Tracking integral gain in 1/4096 fine LSB a TDC step at N = 26 and a band step of 34 LSB |
| 6 | WINDOW | 8 | 2 | read, write | Largest TDC error, in steps, that counts towards lock |
| 7 | PERIOD | 8 | 31 | read, write | One ck2 period in TDC steps for the integer phase in ACQUIRE |
| 8 | OFFSET | 8 | 34 | read, write | Nominal hop offset in fine LSB, used by the OFFSET hop, and for the hops and the gain scale until OFFSET has measured the real one. Write MEASURED from an earlier lock here before a fast start |
| 9 | STATE | 4 | 0 | read, write | Lock state offset, s_lock = M minus this value |
| 10 | MEASURED | 8 | | read | Hop offset measured in OFFSET and refined after each hop, in fine LSB |
| 11 | ERROR | 5, signed | | read | Last TDC error, code minus 8, sign-extended to 8 bits |
| 12 | DITHER | 1 | 1 | read, write | Sigma-delta dither of the fine code on |
| 13 | BOOST | 8 | 64 | read, write | Cycles of acquisition gains after each drift hop and after a fast start |
| 14 | NORMALISE | 1 | 1 | read, write | Kp and Ki scaled by the stored band step over 34 LSB. Write 0 for the register gains alone |

The control, band and fine registers follow their tie-offs until they are first written. A
write of the lock window or the boost count takes effect on the next cycle without a restart.
A write of Kp, Ki, OFFSET before a restart, or NORMALISE reaches the loop within 24 cycles,
because the gain products are formed one bit a cycle, Kp and Ki in turn.

## Running a sequence yourself

`make model-run` runs one sequence on a corner's record, prints each change of state, lock,
M and band as it happens and a summary every 10 us, and draws the trace (state, band and fine
code, lock and cal_fail, and the phase error) to runs/model_run/SEQUENCE_CORNER_nN/trace.png.

| Variable | Values | Default |
|---|---|---|
| SEQUENCE | lock, change-n, refused-write, cal-fail, fast-start | lock |
| N | 22, 24, 26, 28 | 26 |
| CORNER | tt, ss, ff | tt |
| TEMP | temperature in °C within the record's 0 to 105 °C | the record's own |
| RAMP | temperatures and a duration for the lock sequence, for example 0:105:200us or 0:105:0:1ms | none |
| WRITE | the N written by change-n, refused-write and cal-fail | 22 (28 when N is 22), 27, and 28 or 22 |
| HOLD | time held after lock (after a further 1 us of settling in the lock sequence) or after the last event | 2us |
| PHASE | start phase of the fast start, a fraction of a divided period | 0 |
| PLOT | another path to copy the trace plot to | none |

The same run without make is `.venv/bin/python -m model.run --sequence lock --n 24 --corner ss
--ramp 0:105:200us`. The plots in this guide are drawn again by `make sequence-power-up`,
`make sequence-change-n`, `make sequence-refused-write` and `make sequence-cal-fail`.
