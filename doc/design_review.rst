Design review
=============

The architecture plan was read before any design work by reviewers who had only the
specification, the plan and the locked limits, and who worked concrete cases through it. A
second reading of the plan added two cases (R12 and R13). The plan was fixed for every finding.
The first closed loop was then read as a whole, netlists, benches, measurements and logic, and
its faults were shown by runs of the blocks and the logic (R14 to R27). The logic's routed
timing and the model's start-up runs added R28 to R30. A review of the model, the logic bench
and the flow added R31 to R38 and R42, among them the DCO's off-state bias, the loop gain and
the TDC's balance at doubled wire loads. R39 to R41, the ring's supply, the spur against a
supply network and the reference synchroniser, are not yet in this table.
This table keeps each finding with its failing case, its severity, the fix, and the test or run
that covers it. "Run" means the test or run exists and was run for this table; "to come" means
the part that covers it is not built yet and is listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 22 8

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1 loop sign
     - N = 26 at typical, divided edge 60 ps late (e = +6). Adding Kp e to the fine code adds
       capacitance, the DCO slows and the error grows until the code saturates.
     - high
     - One convention: I = I - Ki e and fine = sat(I - Kp e), so a late edge lowers the fine
       code and raises the frequency.
     - tests/rtl/tb_sign.sv (a late edge lowers the fine code, an early one raises it); loop
       bench figure correction_sign_ok on the transistor run
     - run
   * - R2 integer phase zero
     - ACQUIRE nulled s(k) - s(k0), which holds the divided edge wherever acquisition found it,
       up to 2 ns away. The saturated TDC then pulls in at 8 ps a cycle, 300 cycles against 128.
     - high
     - Steer p = wrap(s(k) - s_lock) with s_lock the captured state when the divided edge sits
       on the reference, scaled to TDC steps, and hand over to the TDC within one count.
     - tests/rtl/tb_count.sv and tb_search.sv (hand-over and lock from search); model bench
       lock_time_us from reset over N = 22 to 28 and eight starting phases each
     - logic and model run
   * - R3 loop run length
     - With a 64-cycle lock window the earliest lock came at cycle 70 to 73, so a 60-cycle run
       read unlocked by construction. At ff a 60 ps step is already 8 codes.
     - high
     - A 32-cycle lock window, preset straight into TRACK, a 40 ps step, and a settling run
       that ends five cycles and a 1.5 ns tail after lock rises. The ten cycles that give the
       static phase error are the last five of the 32 in-window cycles that raised lock and
       five with lock high; ending ten cycles after the rise cost 390 s more of CI's CPU.
     - loop bench figures lock_cycle and settling_cycles at every corner
     - run
   * - R4 band plan spread
     - N = 22 at ff. With the capacitor spread the ring runs at 0.65 to 1.47 times typical, so
       band 63 sat at 5.5 to 6.4 GHz at ff and band 0 at 6.0 to 7.2 GHz at ss.
     - high
     - Bare-ring spread measured at the corners and crossings first, banks sized from it for a
       typical ratio near 3.2, divider to count band 32 at ff.
     - bare ring (doc/runs/dco_bare_ring.txt); `make dco-bands` at tt, ss and ff and at the
       four crossings, wire_scale 1 and 2 (band 63 at fine 96 reaches 4.81 GHz at ff, band 0 at
       fine 0 reaches 7.89 GHz at ss with wire_scale 2); model bench range rows at every corner
     - run
   * - R5 search end code
     - N = 22 at ff. Six binary steps end on the band just above the target, so 12 to 18% of
       searches need a fine code above the bank and OFFSET stores an offset up to 10 LSB short.
     - high
     - Compare band c with c + 1 over 64 cycles each and keep the smaller error, hop on a
       saturated fine code in ACQUIRE, and take no offset while saturated or with abs(e) > 2.
     - tests/rtl/tb_search.sv (targets near band edges); model bench lock_time_us over the
       targets of four N at each corner; a sweep of the target across a band in the logic bench
       (row logic_target_sweep: 32 targets at N = 22 on the ff record, all locked, worst 2.25 us,
       stored offset within 1.14 LSB of the band step, model)
     - logic and model run
   * - R6 OFFSET hop step
     - N = 26 at typical. An uncompensated one-band hop is 78 MHz; with e clipped at 8 the
       integrator needs over 200 cycles and lock comes after about 5 us.
     - high
     - Apply the nominal offset in the hop's cycle and store it corrected by the measured
       residual.
     - tests/rtl/tb_search.sv (measured offset equals the band step for steps of 28, 35 and
       38 LSB); model bench lock_time_us
     - logic and model run
   * - R7 offset per boundary
     - Each coarse cell's inner net carries its own wire load and switch capacitance, so the
       step at a carry differs by about 2 fine LSB, which gives up to 0.42 UI at a hop at ss,
       N = 28.
     - high
     - Size each coarse cell so its step equals its weight within 1 fine LSB, refine the offset
       after every hop, budget the hop at ss and N = 28.
     - DCO band-step report (sitad/dco.py band_step_report); model bench
       dco_step_deviation_lsb with the carries measured directly; tests/rtl/tb_hop.sv; model
       bench ramps (hop_error_ui); the logic bench's forced-offset ramps at ss and N = 28
       across the carry of band 7 to 8 (row logic_forced_offsets): 0.19 and 0.20 UI at 2 LSB,
       0.32 and 0.29 UI at 3 LSB, which are listed misses past the 2 LSB budget (model)
     - block, logic and model run
   * - R8 TDC stop path
     - The stop edge clocks 16 flops through a buffer that the start path lacked, so bin 8
       covered 0 to one step and the static phase error reached 25 to 38 ps.
     - high
     - Same buffer on start and stop, a dummy clock load on start, the replica set so code 8
       covers minus to plus half a step, and the measured offset passed to the model.
     - TDC bench skews at the 7-to-8 and 8-to-9 boundaries in the loop bench at every corner;
       loop static phase error
     - run
   * - R9 stalled divider
     - If ck2 stops, every count difference reads 0, which is also the reading on frequency, and
       a frozen TDC word can read inside the lock window, so lock could rise with no clock.
     - medium
     - A divided-edge toggle bit is captured with the state, and four cycles with both still
       drop lock and set the failure flag (tg alone fails at twice the target, where most
       periods hold two divided edges).
     - tests/rtl/tb_lock.sv (stall drops lock and sets cal_fail); the logic bench's stalled
       divider cases, in lock and from reset (failure state, cal_fail, relock after a write of N)
     - logic run
   * - R10 loop bench CPU
     - A full band sweep and a 750-device run of 80 cycles came to 40 to 78 minutes a corner
       at an assumed 2 to 4 us per device evaluation.
     - medium
     - Measure only the preset band and its neighbours, set every bench's minutes and use the
       two-run form (a settling run and a short transistor run).
     - loop bench figures cpu_s and wall_s at every corner (see R23)
     - run
   * - R11 jitter peaking
     - Kp 0.65 with Ki 1/64 peaked the jitter transfer at 1.2 to 1.4 dB.
     - medium
     - Ki of 1/128 at first; since the loop bandwidth was set to 4 MHz (R25), Kp is 20/64 and
       Ki 10/4096 at N = 26, which keeps the integrator's zero about a decade below the
       crossover.
     - model bench figure peaking_db at every corner and N (stretch row peaking_stretch)
     - model run
   * - R12 counter direction
     - The plan's counter reloads M on its terminal count, a down-counter, while the logic read
       s(k) - s(k-1) as excess and s_lock - s(k) as lateness, which needs an up-counter. At
       N = 26 with the DCO at 6.0 GHz the logic saw +1, added capacitance and ended at band 63.
     - high
     - The state sequence is fixed (M, M-1, ..., 1, reload at the edge after 1, tg toggling at
       the reload) and the logic's excess and phase formulas are written for it.
     - loop bench direction check (transistor divider from the DCO at 6.5 GHz with M = 12 and
       M = 14, captures through the logic's own count module in Icarus, figures
       count_excess_fast and count_excess_slow,
       held by the project's rows counter_direction_slow and counter_direction_fast at every
       corner); tests/rtl/tb_count.sv
     - run
   * - R13 OFFSET hop range
     - With the fine bank spanning 1.6 band steps, a hop from a settled code of 24 to 39 needs a
       code beyond 0 to 63, so no offset can be measured for about 40% of starts.
     - high
     - The fine bank has 96 units at the same LSB, about 2.5 band steps, with drift hops at
       codes 84 and 12, so a hop from any settled code lands inside the bank.
     - DCO band-step report; loop bench figure band_step_lsb, held at most 48 by the
       project's row hop_inside_fine_bank at every corner; tests/rtl/tb_hop.sv and
       tb_search.sv; model bench lock_time_us
     - block, logic and model run
   * - R14 settling run models the TDC
     - The settling run used a behavioural TDC whose code-8 boundaries were two voltage offsets and
       XSPICE retiming flops, so the static phase error, labelled schematic, came from a model.
       With the TDC on transistors the block-swap record read -6.7 ps against -4.3 ps.
     - high
     - Only the oscillator and the dividers are behavioural in the settling run (dco, div2,
       divcount, the ckr and capture flops). ref_buffer, the TDC and the retime_ff that makes the
       divided edge are transistors, and static_phase_error_ps is read from that run.
     - tests/test_loop.py refuses a settling deck with any other block behavioural; loop bench
       figure static_phase_error_ps at every corner
     - run
   * - R15 junction areas
     - No device gave ASEJ, ADEJ, PSEJ or PDEJ, which the kit's BSIM-CMG cards leave at zero, so no
       junction capacitance was simulated. With an estimated junction a fin, band 0 at fine 0 at
       ss fell from 7.79 GHz to 6.4 to 7.0 GHz.
     - high
     - Every device states its junctions from nfin and one diffusion geometry taken from the
       ASAP7 PDK Design Rule Manual, with stacked nodes sharing their diffusion
       (sitad/junction.py), and the DCO was re-centred with them.
     - tests/test_junctions.py; the range and overlap rows at every corner
     - run
   * - R16 ideal drivers in block benches
     - The TDC bench drove start and stop with matched 20 ps ramps through 2.4 kOhm, and the
       direction check drove osc from a pulse source without the output buffer.
     - medium
     - The TDC bench drives start through ref_buffer from the pad source with its real loads and
       stop through a retime_ff clocked as in the core. The direction check runs osc from the
       DCO at a fixed code with its real loads.
     - TDC bench and direction check in the loop bench; the boundaries both ways are recorded in
       doc/failures.md
     - run
   * - R17 DCO noise
     - The DCO drew 0.56 mW. At a ring figure of merit of -155 dBc/Hz its jitter share outside a
       4 MHz loop is 2.4 to 3.4 ps, before flicker, TDC and fine-code quantization.
     - high
     - The ring and its banks were scaled together for a share of at most 1.5 ps by the same
       estimate, and the band plan re-centred after the scaling.
     - DCO power in the loop bench (2.99 mW at tt); the jitter estimate with its phase noise
       by source, whose DCO share is 0.51, 0.66 and 0.43 ps at tt, ss and ff (an estimate from
       BSIM-CMG default device noise)
     - block and model run
   * - R18 calibration-failure reach
     - The search declared failure at band 0 or 63 on a fixed 1.5 M counts. At ff, N = 22,
       targets needing fine 98 to 125 at band 63 stayed in TRACK with neither flag; at ss,
       N = 28, targets needing fine 10 to 24 at band 0, which the bank reaches, were flagged.
     - high
     - The reach is half the fine bank in counts, from the band step that the final comparison
       of bands c and c + 1 measured and the nominal hop offset. Before the first lock, 64
       cycles on the rail at band 0 or 63 also end in the failure state.
     - tests/rtl/tb_reach.sv (targets beyond and just inside the bank at both ends, on the slow
       and fast band records), tests/rtl/tb_calfail.sv; the logic bench's reach cases (targets 1
       and 40 LSB beyond either end and 3 LSB inside, on the ss and ff records)
     - logic run
   * - R19 lock near the rail
     - At ff, N = 22, a target needing fine 90 at band 63 locked at cycle 1281 and fine 93 to 95
       never locked, because each touch of code 96 reset the lock count.
     - medium
     - Lock falls on the rail only after 16 consecutive cycles there. ACQUIRE starts from the
       fine code that the last count asks for and brings the edge in from the side with room
       near a rail.
     - tests/rtl/tb_reach.sv (fine 90 to 95 at band 63 lock within 750 cycles),
       tests/rtl/tb_lock.sv; the logic bench's lock cases within 750 cycles at every N and corner
     - logic run
   * - R20 unknown outputs after reset
     - With reset released before the first clock edge, or the clock stopped during reset, every
       output read X in Icarus.
     - low
     - The reset synchroniser turns the pin's level into an edge at time zero, so every flop
       resets without a clock, and the outputs are masked with the pin.
     - tests/rtl/tb_reset.sv (reset from time zero with and without a clock edge, unknown
       outputs counted; a forced X and Z read 2 and fail), run again by the logic bench for the
       row logic_reset (unknown_outputs)
     - logic run
   * - R21 hop budget at ss and N = 28
     - With adjacent band steps 2 LSB apart the hop error reached 0.29 to 0.35 UI at ss, N = 28,
       and the TDC limit cycle alone is about 0.15 UI there.
     - medium
     - Unit-cell coarse banks hold the worst band-step deviation within 1 fine LSB at every
       corner (R24).
     - model bench figures hop_error_ui and dco_step_deviation_lsb at every corner
     - model run
   * - R22 integer-phase scale
     - Register 7 holds 31 TDC steps a ck2 period, while the TDC step gives about 20 at ss and 43
       at ff.
     - low
     - The scaled phase is clipped to 8 TDC steps, so every scale of 8 or more maps one ck2
       count to the whole TDC range. The reset value serves every corner and is not programmed
       per corner.
     - tests/rtl/tb_count.sv (every scale from 8 to 255 acts as the reset value; searches at 20,
       31 and 44 identical); model bench lock_time_us with the register at its reset value
     - logic and model run
   * - R23 CI time
     - The settling run with the TDC on transistors, a model bench with full band sweeps and
       faults that rerun benches came to about 18,000 s of CPU, over 120 minutes on 2 cores.
     - high
     - CI prints its CPU total and fails past 11,000 s. Each bench prints its wall and CPU
       seconds, the settling run stops at lock plus its ten-cycle window with a margin, and the
       DCO is characterised at a few codes with a fitted curve whose residual is printed.
     - .ci/run (10,020 s of CPU and 2,113 s of wall time on 8 cores, 2026-12-22, with the
       logic, switch and mismatch benches and three faults); figures cpu_s and wall_s of every
       bench (loop bench 1,760 to 1,883 s a corner with the settling run at a 6 ps time-step
       limit, over its plan of 1,500 s; model bench 784 to 824 s; tdc_mismatch 785 s). The
       flow, planned at 900 s, took about 3,010 s of CPU for the logic's 8,020 cells, so it ran
       outside CI. R31 replaced the CPU gate with counted work, and R32 brought the flow and
       its planted slip into CI.
     - run
   * - R24 wire-sensitive bank weights
     - Each cell's inner net carried a fixed 0.15 fF, so at tt with wire_scale 2 the band steps
       spread from 56 to 72 fine LSB and the overlap fell to 25.0%.
     - high
     - Every coarse cell is the coarse unit cell repeated 1, 2, 4 or 8 times with its own inner
       net, and the fine bank is sized so that the band step at wire_scale 2 stays within half
       of it.
     - DCO band records at wire_scale 1 and 2; project row hop_inside_fine_bank; every row at
       wire_scale 2 in `make wire-report` (doc/wire_load_report.md), where the band step reads
       42 fine LSB, inside the fine bank, and the fine LSB's fall lowers the bandwidth at ff
     - run
   * - R25 loop bandwidth
     - With the built fine LSB and TDC step and Kp of 0.5625, the closed-loop bandwidth was about
       6.3 MHz at tt, against the specification's 4 MHz.
     - medium
     - Kp and Ki are set from the measured fine LSB and TDC step for 4 MHz at tt and 6.5 GHz, with
       Kp in 1/64 and Ki in 1/4096 so they can be set closely.
     - model bench figure bandwidth_mhz at every corner and N, held between 3 and 5 MHz by the
       project row loop_bandwidth
     - model run
   * - R26 stale recorded cases
     - The logic bench reads block parameters committed in tests/cases, which keep passing on the
       curves of a DCO that no longer exists after a change.
     - medium
     - Each record carries a digest of circuits/ and of its generator's arguments, a unit test
       fails on a mismatch, and `make cases` regenerates them. The logic bench also refuses a
       record whose digest differs from the circuits that signoff gives it.
     - tests/test_cases.py and the logic bench (row logic_bench); the reset hop offset of 34 LSB
       against the tt record's band step of 34.34 LSB at the 6.5 GHz code
     - run
   * - R27 static phase error without mismatch
     - The loop bench runs with mismatch off, so the start and stop path mismatch and the flop
       offsets of the error budget are exactly zero.
     - medium
     - The tdc_mismatch bench prints the centre of code 8 for each seed, a project row holds the
       worst to the static phase error limit, and a make target runs the settling run at the
       worst seed.
     - tdc_mismatch bench at ss, eight seeds (row tdc_code8_centre); `make settling-seed` at the
       worst seed, seed 6 (doc/runs/settling_seed6_ss.txt): code 8 runs from -17.1 to +2.6 ps
       with its centre at -7.3 ps, and the loop settled at -13.3 ps, inside code 8 and within
       the 20 ps limit. The loop settles anywhere inside code 8, so the centre alone does not
       bound the error; code 8's far edge does, and the row tdc_code8_edge holds it (18.22 ps at
       seed 6 in the mismatch bench at ss). The model bench reads the static phase error past
       the boost at the tracking gains (row static_phase_error_tracking, model)
     - run
   * - R28 half-period paths
     - The counter and TDC words were sampled on the reference's falling edge, so the count
       logic, the sequencer and the PI filter had 2 ns to reach the bank-line registers. The
       routed logic missed setup by 4.19 ns at the slow corner.
     - high
     - The TDC word and the captures feed the logic directly and are budgeted from the
       reference edge in the SDC (500 and 1,200 ps), so the tracking loop keeps one period of
       delay with a whole period for the filter. The integer phase is registered and reaches
       the filter a cycle later. The gain products are registered, the phase scale is clipped
       before its product, and the adders are prefix trees.
     - `make flow` (doc/runs/flow.txt, 2026-12-22): +63.0 ps of setup slack at the slow
       corner, +22.2 ps of hold slack at the fast one, with the 5% derates and 0 violations;
       tests/rtl and the logic bench for the changed latencies
     - run
   * - R29 fast start far from phase
     - N = 26 at tt, divided edge half a divided period from the reference at release. TRACK
       saw only the TDC's range, the integrator wound up during the pull-in and the phase
       overshot when the boost ended; lock came after 3.02 us.
     - medium
     - Hold the integrator while the boosted loop reads the TDC at full scale.
     - `make model-run SEQUENCE=fast-start PHASE=p` at eight phases at tt and at phases 0 and
       0.5 at ss and ff (doc/startup.md): 0.15 to 0.53 us at tt, 1.56 us at ff from phase 0.5
     - model run
   * - R30 TDC sign far from lock
     - With the word read at the rising edge, the plant classed an edge in the second half of
       the period as late against the reference edge before it, and the model never locked at
       N = 22 at tt. The line carries the reference's own waveform, so such an edge reads early.
     - medium
     - The plant reads the word at the next rising edge and measures an edge in the second
       half of the period against the next reference edge.
     - tests/test_model_plant.py; `make model-run SEQUENCE=lock` at N = 22 to 28 at every
       corner (1.94 to 2.21 us)
     - model run
   * - R31 CI gated on seconds
     - `.ci/run` failed when its CPU total passed 11,000 s, but the same benches took 7,819 s
       of CPU on one day and 10,020 s the day before, and one fixed DCO deck took 6.4 s at one
       hour and 12.1 s at another. A busy host failed an honest run and a quiet one hid growth.
       On two cores the same CI took 85.5 minutes and 9,992 s of CPU, so 11,000 s was also too
       loose for a 100-minute limit on two cores.
     - medium
     - `.ci/run` prints its CPU and wall time and does not judge them. Every ngspice run's
       deck reads its accepted time points after each analysis, and each bench prints
       spice_point_devices_e6 (time points times BSIM-CMG devices after expansion, summed
       over its runs); the model and logic benches print the reference cycles that the model
       ran; the flow prints its cells. Project rows (loop_work, model_work, model_cycles,
       switch_work, tdc_mismatch_work, logic_cycles, flow_cells) hold each count to the
       largest of the last CI with 10% headroom.
     - the work rows in every CI; tests/test_spice_work.py (a log without its reading, or
       with a garbled one, fails; devices after expansion match ngspice's own listing); the
       two-core clean-clone CIs of 7e01993 and d87a073 (`taskset -c 0,1 .ci/run`,
       2026-12-22): 78.5 and 54.0 minutes, 7,940 s and 5,531 s of CPU with the flow and four
       faults for the same counts, the later run's counts and CPU in the README's table
     - run
   * - R32 routed logic too large for CI
     - 8,020 routed cells for about 480 flops, and one flow run cost about 3,010 s of CPU,
       2,467 s of it in detailed routing, so the flow and its planted slip stayed outside CI
       and the three routed-logic rows were judged nowhere in CI.
     - high
     - Every datapath of the PI filter and the sequencer sized to its range, each code formed
       once (cycle-exact against the earlier logic over 150 million co-simulated cycles); the
       line registers without reset, since ASAP7's only reset flop also has a set pin that
       takes a tie cell; area mapping; 80% of M2 reserved in global routing; detailed routing
       reusing the access points of global routing. The flow bench times the block after the
       clock tree and stops there when setup or hold already fails, so fault_layout, the setup
       repair dropped from the post-tree script, is caught before routing.
     - the flow bench and fault_layout in CI (rows logic_setup_slack, logic_hold_slack,
       logic_route, flow_cells); in the CI of 7e01993, 6,575 cells, 1,431 s of CPU, +47.8 ps of
       setup slack and +22.3 ps of hold slack, 0 violations, and the planted slip caught
       after the tree at -127.8 ps in 173 s; tests/rtl, the logic bench
       and the model bench for the behaviour. The 4,500-cell target is missed (row
       logic_cells, in signoff/pending, with four attempts in doc/failures.md)
     - run; cell target open
   * - R33 bank units float when their switch is off
     - An off unit's inner net had no DC path, so its level drifted with leakage after every
       code change. In the transistor run at ss the error grew 86.9, 87.4, 88.9 and 91.7 ps
       before the first correction where the model had it fall to 79.7 ps, the ring at the
       preset code ran 0.07 to 0.13% slower than the fit to block runs read in their first
       2 ns, and model_agreement read 23.6%.
     - high
     - Two ideal resistors on each of the 477 inner nets, spread by rscale: Rtop across the
       unit's capacitor and Rbottom to vss, in the ratio of the capacitor to the inner
       parasitics (300k and 1.8 Mohm in the coarse unit, 1 and 1.8 Mohm in the fine unit), so
       the DC level is the one the capacitors give and a 0 V start is already settled. Rtop
       stands 109 and 15 times above the units' reactance at 6.5 GHz, and the fine unit
       relaxes in about 0.4 ns after a code change. No device is added. The DCO bench prints
       the bias current (90, 153 and 265 uA at ss, tt and ff at the 6.5 GHz code), its effect
       on the band step (+0.14 to +0.40%) and its noise (-124 to -128 dBc/Hz at 1 MHz, 7 to
       11 fs rms), the last two estimates from circuit values.
     - the loop bench's model_agreement at every corner: 8.3, 8.2 and 1.9% at tt, ss and ff
       in the two-core clean-clone CI of 7075470, and 4.8, 6.0 and 2.0% in its wire_scale 2
       run (doc/wire_load_report.md); the band records (`make dco-bands`) at every corner and
       wire scale; the crossings, which spread the resistors by -15 and +15%; short runs flat
       to 0.002% over 12 ns at tt and 0.032% at ss
     - run
   * - R34 loop gain follows the wire loads
     - With doubled wire loads the fine LSB fell by about a fifth at every corner (4.55 to
       3.65 MHz at tt), the model's bandwidth fell to 2.57 MHz at ff and the hop error rose
       from 0.051 to 0.118 UI.
     - high
     - Kp and Ki scale by the stored band step in fine LSB over 34 as well as by 26/N, the
       ratio held between 1/2 and 2 and formed one bit a cycle on one adder. After a search
       the step is OFFSET's measurement, refined after each hop; a fast start takes it from
       the OFFSET register, which the start-up guide fills from an earlier lock's MEASURED
       read-back. Register 14 (NORMALISE) turns the scale off for bring-up. A fine LSB held in
       hertz was rejected, since it would undo both the 26/N cancellation and the tracking
       of the fine gain against the TDC step over the corners.
     - tests/rtl/tb_step_gain.sv (stored steps of 34, 42 and 68 LSB give the design gain
       times 1, 42/34 and 2 within one count after a search and after a fast start, at
       N = 22, 26 and 28; the clamps; the scale off); tests/rtl/tb_regs.sv (register 14); the
       model bench's loop_bandwidth read after a search and after a fast start at every
       corner and N at both wire scales (3.33 to 4.53 MHz in the CI of 7075470, 3.20 to
       4.37 MHz in its wire_scale 2 run, doc/wire_load_report.md); the flow bench in the same
       CI (6,976 cells with the logic of R38, +47.4 ps setup, +23.2 ps hold, 0 violations)
     - run
   * - R35 TDC centred at wire_scale 1 only
     - Code 8's centre moved by -7.6, -11.8 and -4.9 ps at tt, ss and ff when the wire loads
       doubled, and under mismatch at ss code 8's far edge read 31.5 ps at seed 6 against 20.
       The six replica stages were a quarter of a line stage wide, so wire weighed four times
       as much on each replica net as on a tap, and the flops' 2-fin cores left wire about a
       third of the load on their inner nets.
     - high
     - Each replica stage is a full 8-fin line stage loaded as a tap (4.0 fF and a 4-fin flop
       input), and the flop's tail, input pair and cross-coupled pair have 4 fins, so the
       start and stop sides carry wire alike and wire is a small share of each inner net. The
       TDC keeps its 453 devices.
     - code 8's centre read with the TDC measurement at both wire scales: moves of -1.66,
       -2.25 and -1.35 ps at tt, ss and ff; the tdc_mismatch bench at ss at both wire scales
       (tdc_code8_edge 13.55 and 16.65 ps, tdc_code8_centre 3.83 and 6.54 ps, DNL 0.278 and
       0.327 LSB); doc/wire_load_report.md; the transistor run at ss starts in code 13 at
       both wire scales and locks
     - run
   * - R36 jitter set by the TDC's middle code
     - The model with no DCO noise gives 2.22, 3.44 and 1.70 ps at tt, ss and ff against a DCO
       share of 0.51, 0.66 and 0.43 ps. The DCO's noise is far below one TDC step, so the
       phase wanders inside the one-step middle code, and more DCO power cannot help.
     - medium
     - Partly mended in the logic. The fine-code dither is a second-order sigma-delta at the
       tracking gains, held at the acquisition gains and near the bank's ends. jitter_ps reads
       2.17, 3.12 and 1.76 ps at tt, ss and ff, and 3.53 ps at ss with wire_scale 2, where it
       read 2.69, 4.07, 2.02 and 4.04 ps. A lower Kp and a kick when the phase leaves code 8
       were tried and dropped, since they took the ff bandwidth under 3 MHz. A subtractive
       dither on the reference edge, subtracted again from the TDC word, would whiten the
       quantization. It changes the architecture and comes after the specification stands.
     - tests/rtl/tb_dither.sv (mean, range, second-order shaping and the hold at the
       acquisition gains); the model bench at tt, ss and ff at both wire scales; the logic
       bench's forced offsets
     - run; subtractive dither open
   * - R37 two methods measure a DCO code
     - sitad/model_bench.py had its own run_code, window_frequency and cubic_crossings, with a
       settling threshold of 1e-4 against 3e-4 in sitad/dco.py and another time-step rule, so
       the loop bench and the model bench read the same ring two ways, and sitad/jitter.py and
       sitad/model_bench.py imported each other.
     - low
     - One method in sitad/dco.py for the loop, model and crossing benches: two start-up edges
       skipped, overlapping pairs of periods so the div2 alternation cancels, cubic crossings,
       neighbouring pairs within 1e-4 of their mean, and one time-step rule (a 70th of the
       expected period, at most 22 fine LSB of period; without an expected period the bench's
       own step, as the loop's fit must match its 3 ps transistor run). sitad/jitter.py
       imports from sitad/dco.py.
     - tests/test_dco.py (a known tone, factor-2 tones caught, drift refused in both
       directions, a stopped ring, too few edges and garbled times refused, the step rule);
       the loop and model benches through it in CI
     - run
   * - R38 model's TDC without its half-period window
     - A stop within about 7 steps of the reference's falling edge finds the first taps low
       and the rest high, so the word reads 16 minus the code of the stop against the falling
       edge, an in-range error half a period from lock, and 0 at the window's centre, an
       unstable point. The plant read such an edge as saturated, and no run put it there. With
       the window modelled, a fast start at ss on the window's centre raised lock with the
       divided edge 1,997 ps from the reference edge.
     - medium
     - The plant forms the word from the reference's rising edge and both neighbouring falling
       edges at the benches' 50% duty cycle. In the logic an integer phase beyond one count
       from lock steers at full scale in its direction, counts no cycle towards lock and
       every cycle towards its loss, and keeps the rail acquisition from handing over to the
       TDC, so the count resolves the TDC's half-period ambiguity.
     - tests/test_model_plant.py (known words at both ends of the window and outside it);
       tests/rtl/tb_window.sv (a phase of 6 or 2 counts with the word at 0 steers at full
       scale and never counts towards lock; a phase of 0 locks after exactly 32 cycles); the
       logic bench's nine half-period window cases (4 steps before, on and 4 steps after the
       centre on the tt, ss and ff records), all locked at the right phase. No transistor
       loop run puts the stop in the window.
     - run
   * - R42 TDC stop buffer dummy after the splitter change
     - Npdn and Npdp in the stop buffer copied a 1-fin splitter input after the splitter went
       to 2 fins, and Cr6 tuned the difference out at tt only. The TDC bench also reads its
       pairs 382 ps apart at ss, while the core sees stops 4 ns apart.
     - low
     - The dummy copies the 2-fin splitter input, and Cr6 only sets code 8's centre behind
       the core's drivers. The search for the boundaries still runs at the bench's spacing,
       and one transient of pairs a reference period apart, with start high for half of it,
       then reads both boundaries. They move by -0.66 to -0.73 ps at tt, ss and ff. The
       tdc_mismatch bench keeps its own spacing, so its edges stand about 0.7 ps late.
     - code 8's centre at every corner and both wire scales (see R35); the boundaries at the
       core's spacing in every TDC measurement of the loop and model benches, and
       tests/test_tdc.py for the spacing and the reading near the search's figures
     - run
   * - R43 unstated operating limits
     - Ripple on vdd_dco, ramps faster than 1 ms, and waiting for lock to return by itself.
     - medium
     - The datasheet states the ideal supplies, the slew shown and the restart after lock falls.
     - documents only
     - stated
