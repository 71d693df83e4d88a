# Design failures

Each entry is a failure met while designing SITAD, with its cause and the fix that was made.

## Plan

**Counter direction left open.** The counter reloads M at its terminal count, a down-counter, while the logic first read the captured states as an up-counter's, so a slow DCO read as fast and the search ran to band 63. This was found by reading the plan. The logic's excess and phase formulas are now written for the down-count (design review R12).

**OFFSET hop beyond the fine bank.** A 63-unit fine bank spanned 1.6 band steps, so a one-band hop from near mid code left the bank for about 40% of starts. The bank has 96 units, about 2.5 band steps (R13).

## Logic

**Hop offset read from an unsettled integrator.** With a band of exactly 38 LSB, OFFSET stored 34 LSB, because the integrator still lagged by about 9 LSB at the hop. The offset is the difference of the mean applied code over 32 cycles before and after the hop, which is exact whenever the phase ends a window where it began.

**Averaging window over a saturated TDC.** A phase transient with e at -8 inside the ACQUIRE window biased the offset by 1 to 2 LSB. Each window is now 32 consecutive unsaturated cycles.

**False stall at twice the target.** A stall rule on the toggle bit alone failed the calibration when band 32 ran at 1.76 times the target, where most periods hold two divided edges. A cycle counts as still only when the captured state also stands.

**No reset in the co-simulated logic.** Verilator is two-state, so a reset held low from time zero gave no falling edge, and the divider ratio lines read M = 0 for 3.6 ns. The library is built with --x-initial-edge.

**Outputs unknown after a reset without a clock.** With reset held from time zero and the clock stopped, 138 of 141 output bits read X after release in Icarus, because no flop saw a reset edge. The synchroniser copies the pin through a combinational block, which runs at time zero and turns the level into an edge.

**Acquisition from mid code at the band ends.** On the fast-corner records, targets needing fine 86 to 90 at band 63 locked only after 933 to 1323 cycles while the integrator walked up from 48. ACQUIRE starts at the code that the search's last count asks for.

**Integrator too slow at the 4 MHz gains.** With acquisition at four times both gains, the integrator settled in about 120 cycles and two cases locked at cycles 775 and 778. Acquisition uses sixteen times Ki.

**Slewing beside the rail.** Targets needing fine 90 to 95 at band 63 had 1 to 6 LSB of room, the phase slewed for hundreds of cycles, and each touch of code 96 restarted the lock count. The edge is brought in from the side with room, and lock falls only after 16 cycles on the rail (R19).

**Rail backstop on unsteered targets.** The first backstop failed targets needing fine 84 and 85, which sat 73 to 111 cycles on the rail before they locked. The rail steering starts 24 LSB from the rail.

**Fixed calibration-failure reach.** On the fast-corner records, targets beyond band 63 stayed in TRACK with no flag, and on the slow-corner records reachable targets at band 0 were flagged. The reach follows the measured band step, with the rail backstop behind it (R18).

**Hop error over its limit after the gain change.** With Kp at 23/64 the model read 0.258 UI at ss and N = 28. The undithered fine code changes only after the phase has moved up to 1/Kp TDC steps, and a ramp sweeps the integrator's fraction through its worst values, so an exact offset brought it only to 0.242 UI. A first-order sigma-delta dither of the fine code gave 0.085 UI, and acquisition gains for 64 cycles after each hop 0.074 UI.

**Bandwidth reading without dither.** Undithered, the model's bandwidth read 2.07 to 4.05 MHz over N at ff and moved by up to 2.9 MHz with the tone amplitude. With the dither it agrees with a linear loop within a few percent.

**Loop bandwidth grew with N.** With fixed gains the bandwidth follows the fine LSB in Hz, which grows as the square of the frequency, so it spread from 3.9 to 5.1 MHz over N at tt and reached 5.6 MHz at ss. The logic scales Kp and Ki by 26/N, and the reset gains are 20/64 and 10/4096.

**Hop offset after the hop decision.** The first narrowed PI filter added the hop offset with one adder in the direction that the hop decision had chosen, so the decision, the adder and its clamp sat in series on the loop's path. After the flow's synthesis, timed before placement at the slow Liberty corner with the 5% derates, the TDC word reached the bank-line registers at 3,229 ps against 2,956 ps on the logic before the narrowing (747 ps of slack against 1,020 ps). Both offset sums are formed beside the decision again, each checked against the one limit it can pass, and the path reads 2,831 ps (1,162 ps of slack).

**Logic size after the narrowing.** Sized to its ranges, with each code formed once, the logic synthesises to 5,613 gates in a plain Yosys run against 6,724 before, and the flow's synthesis maps it to 6,838 cells (6,344 besides its buffers) against 7,433 (6,958), far from the 4,500 routed cells that would bring the flow into CI. Three things hold it up. The search decides the failure state from |sum| x hop in the cycle of its last comparison, so that product cannot be spread over the six cycles of the division without moving the failure state. The bank lines need their registered thermometer and, before the first load, a second one from the tie-offs. The flow's synthesis maps for speed, with Kogge-Stone adders, and with its area script (`ABC_AREA=1` in a scratch run) the same logic maps to 6,073 cells against 7,313 before. The flow now maps for area ("Routed cells", below).

## Behavioural blocks

**B-sources in the first behavioural blocks.** Each B-source cost about 1.7 us a Newton iteration, which put 80 reference cycles near 160 s. Control lines are summed by linear controlled sources and inputs are read by bridges.

**Behavioural TDC outputs.** The first behavioural TDC let its outputs fall back to the old code after stop fell, and then posted them up to a time step late. This model is gone since the settling run has the transistor TDC.

**Timestep too small on a code change.** A code change that ended 0.6 ps before an osc ramp made osc step by a few mV, which the transistor output buffer could not follow. The behavioural core fed the buffer through the ring's output resistance.

**Digital delays below 1 ps.** XSPICE raises a digital delay under 1 ps to 1 ps, so a behavioural ring with one stage per fine unit would have added 96 ps to a 77 ps half period. The fine stage picks one of 97 buffers.

## TDC

**Flops comparing adjacent taps skipped every odd code.** Where a falling tap meets a rising one both inputs cross near 0.1 V, below the input pair's threshold. The comparison was changed so that no flop sees a crossing near a rail.

**A shared reference gave bubbles.** With every flop comparing its tap against one self-biased inverter, decisions took over 40 ps and flops on falling taps sampled a stage late. A shorting device between the input-pair drains holds the decision, and the reference was dropped.

**Local complement inverters sampled rising and falling taps apart.** Bin 8 read 15.2 ps against a 10.2 ps step. A complement line from a splitter runs beside the delay line.

**A replica of eight stages put code 10 at zero skew.** The flop samples about 12 ps after its clock crosses mid supply. The replica has six stages and a heavier last stage.

**Complement line lagged with junctions.** Junction capacitance on the 4-fin splitter stage made the complement line trail the delay line by 1.4 to 2.0 ps at tt, and bins alternated between 9.1 and 12.7 ps on an 11.0 ps step. A 3-fin nmos and a 2-fin pmos bring it within 0.6 ps.

**Code 8 moved with junctions and the core's drivers.** Driven by ramps, code 8 ran from -7.6 to +5.2 ps at tt, and through ref_buffer and the divided-edge flop from -8.2 to +4.7 ps. A last replica load of 0.95 fF gives -6.0 to +5.6 ps. The boundaries of the final circuits measured both ways, in ps:

| Drivers | tt | ss | ff |
|---|---|---|---|
| 20 ps ramps through 2.4 kOhm | -5.20, +6.00 | -6.80, +11.60 | -4.40, +2.80 |
| ref_buffer from the pad, retime_ff from ck2 | -6.00, +5.63 | -7.07, +10.42 | -4.30, +2.89 |

**First bench pair late.** The first stop edge came on the divided-edge flop's first ck2 edge, with tc due before time zero, and landed 5 ps late. The first stop follows a full ck2 period.

**Operating point of the driver flops.** Gmin stepping failed on the floating nodes of the flops that drive the TDC bench, and source stepping left one at 0.42 V. Those nodes start where the low inputs leave them.

**DNL under mismatch at ss.** The tdc_mismatch bench read 0.635 LSB at seed 6, code 9, against the 0.5 LSB limit. The complement line walked 7 to 15 ps from the main line over the 2-fin stages, so each flop's inputs crossed far from mid supply (0.13 to 0.23 V on even flops, 0.43 to 0.50 V on odd ones), and the sense amplifier's sampling instant moves about -26 ps a volt of that level. The attempts, each at ss over the eight seeds (codes 5 to 11, 5 ps step): (1) both lines at 8 fins with the loads raised for the same step, 0.597 LSB on the first six seeds, the lines still 3 to 9 ps apart; (2) the same with a pair of one-fin inverters tying each tap to its complement, 0.447 LSB, with every crossing level at 0.30 to 0.35 V; (3) the same with the last replica load re-centring code 8, 0.405 LSB at seed 2, code 6. What remains is each flop's own offset, about 1.7 ps one-sigma. The couplers add 64 devices to the TDC (now 453) and raise its power at tt from 12 to 31 uW.

**First pair of a run read a code high.** After the line was retuned, tdc.measure found code 8 at -3.99 ps and code 7 at -3.64 ps at tt. The first pair of every transient read one code high up to about 0.4 ps inside a boundary, on the earlier circuit too. Each batch of pairs now starts with a lone start edge.

## Divider

**Operating point of the dynamic nodes.** Gmin stepping, source stepping and the transient operating point all failed on div2's floating nodes. The chain deck starts every node at 0 V and ramps the supply over 100 ps.

**Oversized first div2.** The first div2 divided at 36 GHz while it put 8 fins on osc. Its core devices have one fin and its ck2 driver three.

**Divided edge lost at the end of the window.** A reload on the last ck2 edge gave one divided edge fewer than reloads and a false failure. The count runs one ck2 period past the last edge.

**Counter clocked before it settled.** Started in state M with the supply on, the counter took div2's power-up edge before its next-state logic had settled, and the first capture read the wrong state. The direction check ramps the supply.

**Runt ck2 edge from a cold DCO.** With osc from a DCO started at 0 V, div2's output drove a runt ck2 edge that clocked the counter out of its preset state. The model bench starts div2 in its settled state.

**Divider delay into a 2 fF stand-in.** Into the real TDC stop input the ck2-to-div delay is 15.2 ps at tt, against 22.0 ps into the 2 fF that the chain bench loads div with, so the first in-run reference placement was 7 ps off. The loop bench times the flop into the TDC itself.

## DCO

**Coarse switches sized from their zero-bias resistance.** On fast edges the node current drives a switch out of its linear region, and lb0 gave 35.8 fine LSB at band 0 against 37.5 at band 48. Switches are sized from the step they lose on fast edges.

**Coarse cells faster than the fine cell.** The step lost on fast edges follows each cell's on-state time constant, so cells with a shorter one than the fine cell drifted by up to 1 LSB over the bands. Every cell has the fine cell's time constant.

**One-fin fine switch at doubled wire loads.** The 0.15 fF wire on a fine unit's inner net adds a quarter to its time constant but a few percent to the coarse unit's, so at ff and wire_scale 2 the band step fell from 47.2 to 44.1 LSB across the bands. Two fins left a 1.07 LSB spread and three fins 0.56 LSB. The fine unit has 3 fins and the coarse unit 52, each about 0.2 fF of capacitance a fin.

**Start-up from one node held low.** Starting the ring with one node at 0 V drove off cells' inner nets to -0.3 V and the period crept by 5 LSB. Every node starts at 0 V.

**Start-up edges in a run per code.** The ring's first periods at band 32 at tt were 154, 150 and 195 ps before it settled at 198.7 ps, and a window from the third edge read a step of 39.2 LSB against 34.2. The first four edges are dropped and neighbouring pairs of periods must agree.

**Bank lines charging from 0 V.** A coarse line charging 24 unit switches through its bridge moved the period by 1.8 LSB over the first ns. The lines start at their code.

**Leakage drift at 105 °C.** From a 0 V start, off cells leak and the band 0 period grew by 0.10 to 0.18 ps over 10 ns. The settling check allows 3e-4 of a period plus a tenth of the time step.

**No edge in the first window of the slowest code.** At ss a 0.6 ns run of band 63 at fine 96 showed no settled edge. The range ends start with 1.5 ns.

**Odd counts of periods.** div2 loads osc differently in its two states, so the periods alternate by about 0.45 ps at ss, and a window of three periods read a band 0.15 ps off. Windows measure whole pairs of periods.

## Closed loop

**Transistor DCO slower than its fit.** A DCO fitted at a 1 ps time step ran 0.1% faster than the transistor loop at 3 ps, and the phase drifted out of the lock window in ten cycles. Every DCO run that feeds the loop uses the loop's own 3 ps limit.

**Divider count read between reference edges.** In lock a ck2 edge sits within a few ps of each reference edge, so counts between reference edges read 12, 13 or 14. The bench counts ck2 edges between divided edges.

**Settling run with a looser time step.** With the TDC before its couplers, a 5 ps limit stopped at ff with "timestep too small" inside the TDC, 4 ps stopped after 24 ns with singular-matrix warnings on the TDC's dummy load, and 10 ps stopped at power-up, so the settling run kept the transistor run's 3 ps limit. With the coupled TDC, the last CI's settling decks ran again at 6 ps at tt, ss and ff (folder runs of `ngspice -b` on those decks, one process each): 30,472 to 31,161 time points against 57,725 to 59,027, 449 to 502 s of CPU against 910 to 1,010 s, lock at cycle 34 as before, and static phase errors of 3.50, -5.84 and -3.97 ps against 3.50, -4.73 and -3.50 ps. At 10 ps the tt and ss runs passed but the first error moved by 1.7 ps at ff, and 10 ps stopped at "timestep too small" with gear integration and with trtol at 7 (`set xtrtol=7`; ngspice lowers trtol to 1 when XSPICE devices are present). The transistor run stopped there at 6 ps, and at 5 ps its ring ran 0.12% slow at ff. The settling run now takes 6 ps and runs again at 3 ps if it stops at "timestep too small"; the transistor run and every run that fits the settling run keep 3 ps.

**Transistor step run too short to settle.** From code 14 at the tracking gains, the preset code's own drift carried the start into code 15 (e = +7) before the first correction at tt and ss, and the last edges of a 16-edge run still read e = +4, so the step check failed. A fast start now runs the acquisition gains for the boost count, and the run starts in code 13 and lasts 12 edges.

**Static phase error read while the integrator settled.** The preset fine code is whole, so up to half an LSB of frequency error is left for the integrator, about 128 cycles at the tracking gains. At lock plus ten cycles the proportional path held that error as 23.8 ps at ss, where an LSB is 7.55 MHz. The boosted gains after a fast start take it up in about 32 cycles.

**DCO slows after a start from 0 V.** Off cells' inner nets leak for tens of ns after a start, and the ring at the preset code slowed by 9.5 MHz (0.15%) over 24 ns at ss and by 2.8 MHz at tt, while the block measurements read each code in its first 2 ns. The model at the tracking gains read 48.7% against the transistor run at ss (18.1% at tt, 6.1% at ff). With the boosted gains after a fast start the figure halved at ss. The three attempts at the model_agreement row, each on the loop bench at tt, ss and ff:
(1) a 12-edge run at the tracking gains, where the unit test read a halved Kp at only 19.5%, so it could not show a wrong gain; (2) 16 edges from code 14 at the tracking gains, 18.1%, 48.7% and 6.1%; (3) 12 edges from code 13 with the boosted gains after a fast start, 12.2%, 23.5% and 2.9% (10 edges in the CI run: 8.2%, 23.5% and 2.9%). The row stayed open at ss until the bank units got their off-state bias (the next note).

**Bank units floated when their switch was off.** An off unit's inner net had no DC path, so after a start or a code change it leaked towards a level where the ring's swing took it below vss and turned the switch on in reverse each cycle. Short runs at ss put the drift at -0.146% over 20 ns. One resistor from the inner net to the ring node still relaxed by 0.06% over about 10 ns at tt, because the coarse inner net starts near half its swing, and 200k over 3.5 or 0.5 Mohm read 0.09 to 0.10% at ss. A bias to vss lets the switch turn on in reverse, and one to vdd swings the inner net to about 1.0 V. Each unit now holds its inner net with two resistors that divide in the ratio of its capacitors (Rtop across Cunit, Rbottom to vss), so the DC level is the one that the capacitors give and a 0 V start is already settled. The ring is then flat to 0.002% over 12 ns at tt and moves 0.032% at ss, where switch leakage still pulls the inner net below its divided level. model_agreement read 7.78% at ss and 7.94% at tt in the loop bench. The fine unit's 1 Mohm Rtop is only about 5 times its capacitor's reactance near 2 GHz, so the band step rises from 34.7 to 36.3 fine LSB from band 0 to band 63 at ss where it was flat at 34.1. A larger fine Rtop would flatten it but would stretch the fine unit's relaxation past a tenth of a reference cycle, so 1 Mohm stays, since the band step near 6.5 GHz is what the logic stores and scales its gains by.

**The step rule moved the loop's fit.** With one reading method for every bench, the loop's grid codes first ran at a 70th of the period (2.2 ps) against the transistor run's 3 ps. The period moves with the step, so counter_direction_slow read -1.5 and model_agreement 11.5% at tt. Without an expected period the reading now keeps the bench's own step, and tt reads -1 and 7.94%.

**Quadratic trend read a settling loop as a spur.** With the boosted gains the transistor run's fine code moved by 6 LSB a cycle, and the spur, fitted against a quadratic trend, read -39.2, -34.7 and -44.1 dBc at tt, ss and ff. The same estimator read -43 dBc on a synthetic pull-in with no spur at all. The trend now steps the frequency at each reference edge, as the loop does, and the same waveforms (the 12-edge runs at tt, ss and ff) read -77.0, -71.4 and -85.9 dBc.

**CPU time depends on the machine's load.** The same settling deck took 569, 859 and 896 s of CPU in three runs. Runs are compared side by side under equal load.

## Benches, found by reading them again

**DCO sweep loaded with stand-ins.** The sweep loaded osc with two 6-fin inverters where the core has div2 and the output buffer. It instantiates both.

**Nets without wire load.** The bank control lines and the nets from the blocks to the logic carried no wire load. They do now.

**Transistor run too close to code 8.** At ss a start 20 ps late sat inside code 9, so no cycle showed the correction sign. The run starts from a step of several codes measured from the TDC bench's boundaries.

**Repeated time points.** ngspice writes several points at one time at a breakpoint, which the waveform check refused. It keeps repeated points and still refuses a time that falls.

**Seed ignored under signoff.** The TDC bench added its own `.option seed` line after the header's, and ngspice keeps the first and only warns of the second, so every seed drew the same devices. The bench now replaces the header's seed, and the mismatch bench checks that two seeds draw different offsets and one seed the same.

**Simulation CPU counted twice.** spice.run read the CPU of every child that finished during its run, so in a bench's pool of two the later of two equal runs reported 80.5 s against 39.9 s. It reads its own process's usage now, and a test runs two equal decks side by side.

**Thermometer cell on one node alone.** Driven through its 2.4 kOhm bridge on one ring node, the cell's gates followed its inner nets, and its off capacitance read 13% low (8.57 against 9.91 fF). In the DCO the control line is shared by three nodes whose swings cancel. The switch bench puts each cell on all three nodes on one line.

**Cells read at a fixed load.** A thermometer cell slows the ring by a quarter, and its step read 0.4% high against eight LSB steps. Every reading of the switch bench holds the ring at its bare period.

**Switch bench time step.** At a 0.5 ps limit the LSB weight read 0.24% low. The bench uses 0.25 ps, which leaves 0.07 to 0.09% against a 0.125 ps run.

## Model

**Quadratic DCO period.** A period quadratic in band and fine code left 11 MHz residuals in a smooth pattern, because the ring's period is not linear in its load. A quartic in band plus fine over the band step fits within about 1 MHz at tt.

**Cold-start DCO codes in the model bench.** The bench read its carries from chains of codes at fine 48 in one transient and the slowest code 0.5 ns after a start from 0 V, where the ring at 2 GHz at ss had not settled, so it read a 32.2 MHz fit residual and 3.36 LSB of band-step deviation. Each code now runs alone and its window must settle to 1e-4 of a pair of periods, and ss reads 0.30 MHz and 0.046 LSB.

**Coarse time step at ff.** At a 3 ps limit the ff carries read a deviation of 0.27 LSB. The limit is held under 22 fine LSB of period (about 1.5 ps at ff), and the deviation reads 0.03 LSB.

**Noisy jitter transfer.** Tones measured over two periods read +-0.5 dB of ripple from the TDC and fine-code limit cycles. Each tone runs at least 1,200 cycles and four periods.

**Jitter estimate against the model.** The integrated estimate gave 1.09, 1.68 and 0.75 ps at tt, ss and ff, and the model with the same noise 2.83, 4.31 and 1.92 ps. The TDC's middle code is one step wide and the DCO's noise (0.5 to 0.7 ps at the output) is too small to spread the codes, so the loop wanders slowly across it, which the estimate's white step^2/12 misses. With no DCO noise at all the model still gives 2.21 ps at tt. jitter_ps takes the larger of the two, and the 4 ps stretch row is missed at ss.

**Fine-code quantization without dither.** Without the dither the fine code's share is 2.13 ps in the estimate and 4.62 ps in the model at tt, and more at ss. The dither is on at reset, and the model bench fails if the register's reset value turns it off.

**Held-ring noise runs.** Every operating point with the ring held at an instant of its cycle needed gmin stepping, which took three quarters of the noise run's CPU, and with div2 on osc it failed. The noise deck skips the operating-point iteration (`.options noopiter`), which cut the run from 42 to 12 s with the same device noise, and leaves the osc loads out, since they move no current into a held node.

**Fast start from a far phase.** With cfg_fast_start set and the divided edge half a divided period from the reference edge at release, the model locked in 3.02 us at tt and N = 26 (`make model-run SEQUENCE=fast-start PHASE=0.5`), against 2.06 us for a start with the band search and 0.15 us from phase 0. TRACK sees only the TDC's range, so the integrator wound up while the clipped error pulled the phase in, and the phase overshot out of the TDC's range when the 64-cycle boost ended. Fix: the integrator is held while the boosted loop reads full scale, so the proportional path alone pulls the phase in. The same run now locks in 0.53 us at tt, 0.31 us at ss and 1.56 us at ff.

**Half-period paths in the logic.** The routed logic missed setup by 4.19 ns at the slow corner and 1.10 ns at the fast one, with the 5% derates (flow run of 2026-12-21). The counter and TDC words were sampled on clk_ref's falling edge, and the path from there through the count and sequence logic, the PI filter's multiplies, clamp, hop decision and dither into the 96 bank-line registers had to finish in half a period. The co-simulation and the model have no gate delay, so no bench before the flow could see it. A pipeline register at the rising edge would have added a reference period of loop delay, and with it the RTL benches failed on exact latencies and a search near the rail of band 0 ended in FAIL. Fix: the TDC word and the captures feed the logic directly, budgeted from the reference edge in the SDC, which keeps the loop delay; only the integer phase, from captures up to 1.2 ns late, is registered. The gain products are registered, the phase scale is clipped before its product, and the adders are Brent-Kung trees instead of the kit's chained full adders. Before routing the slow corner then read about +1,000 ps on the TDC path.

**Flow CPU.** One run of the stock flow on the logic's 7,368 cells took about 2,990 s of CPU on one thread: synthesis 52 s, floorplan 45 s, placement 70 s, clock tree 41 s, global routing 252 s and detailed routing 2,477 s, whose first pass left 1,602 violations and whose fifth left none. One run on top of the analog benches' 8,616 s in the last CI is already past 11,000 s, and the planted layout slip would run it again, so the flow stays outside CI. A run with the stock setup repair at two threads was stopped in global routing for its cost. Runs at core utilisations of 45, 35 and 25% with placement densities of 0.50, 0.40 and 0.30 all spent 12 to 13 minutes of CPU in the router's first pass and left 1,200 to 1,400 violations, so a looser floorplan does not make routing cheaper. Pin access alone takes about 4.5 minutes in global routing and again in detailed routing. The stock setup repair after the clock tree took 274 s of CPU on the retimed logic and left the bank-line outputs 158 ps short, because their path ran from the preset registers through the reset-time thermometer; that path is gone (see below), and setup repair after the tree now only upsizes the thermometer-line outputs, in about 20 s. The flow on the retimed logic took about 3,010 s of CPU for 8,020 cells, 2,467 s of it in detailed routing.

**Flow CPU after the narrowing.** The flow bench needed one run of at most 2,200 s of CPU, and the narrowed logic alone did not bring it there: with the stock settings the flow took 2,255 s (7,339 cells), 1,834 s of it in detailed routing, whose first two passes took 570 and 610 s. On the logic before the narrowing, side runs of the router alone (detailed routing reusing the access points of global routing, 948 s of router passes) compared settings: two sites of cell padding 1,169 s, one site 1,029 s, 60% utilisation 1,029 s, M5 as the top routing layer 1,054 s, the widest cells excluded 922 to 959 s, a global-routing reserve of 0.5 on every layer 770 s, 0.8 on M2 alone 798 s, and 0.8 on M2 with the kit's 0.25 elsewhere 645 s (0.6 on M2 and 0.5 on M3 693 s, 0.9 on M2 713 s, 0.8 on M2 and 0.5 elsewhere 790 s, with one site of padding 738 s). The M2 reserve is kept (flow/fastroute.tcl). On the narrowed logic it alone gave 2,196 s, and with area mapping 1,250 s; with the line registers without reset (below) it took 1,500 s, and the same logic without the M2 reserve 1,577 s, its first three passes leaving 1,128, 165 and 145 violations against 807, 92 and 52. The router's passes move by hundreds of seconds with small changes to the netlist (a last pass of 163 s for one violation), so the flow's CPU is held by its cell count (row flow_cells) and its seconds are printed. A planted slip that stopped the router after its first pass (route_one_pass.patch) left 211 violations, but cost the pin access and first pass again in every CI; it was replaced by dropping the setup repair after the tree, which the bench catches before routing in about 165 s of CPU (-127.8 ps of setup slack at the slow corner, in a patched copy of the final logic).

**Routed cells.** The design review set 4,500 routed cells beside the 2,200 s, and four attempts stopped between 6,469 and 7,339. Sized to its ranges the logic routed to 7,339 cells; area mapping took the same logic to 6,833. Of its flops, 388 had an asynchronous reset, and ASAP7's one reset flop has set and reset pins, so the flow gave each a tie cell for the unused set (390 tie cells). The 103 bank-line registers are loaded at every edge and shown only after the first load, so they take no reset now: 287 reset flops, 289 tie cells, 6,575 cells. Leaving out the stock port buffers (190) gave 6,469 cells, but the routed setup slack fell from +47.8 to +38.7 ps with the ports on internal cells, and it was not kept. Area mapping leaves 867 inverters, many beside the inverted outputs of the flops, and the 96 fine lines need their registered thermometer. Not mended; the row logic_cells stands in signoff/pending.

**Direction check inside the divider run.** The counter-direction check ran the transistor divider twice, 129.8 s of CPU at tt, beside the 29.8 s divider run. Run inside the divider run, with the DCO at the preset code and M stepped to 12 and then 14, it took 127.0 s together with the divider run, so about 33 s a corner was saved and not the 100 s hoped for: each case still needs two whole reference periods at the 3 ps time-step limit, 16 of the 19.3 ns that the check adds.

**Bank lines through the reset-time thermometer.** After the clock tree the bank-line outputs missed their 400 ps budget by 366 ps at the slow corner. The worst path ran from the preset registers through the initial-code thermometer and the output multiplexer, a path used only before the first load. Fix: before the first load the lines follow the tie-offs alone, whose paths are untimed. The preset registers are cleared by the same reset and reach the lines only through the registered codes.

**Thermometer lines at the output budget.** With the half-period paths gone, the routed logic still missed setup by 222 ps at the slow corner on the thermometer and LSB lines (flow run of 2026-12-22 on the retimed logic). Their 136 and 69 fF switch loads hung on 6x output buffers, about 160 ps each, behind the first-load multiplexer, whose select fans out to all 106 lines. The select rises only on the first load, when the registers already hold the tie-offs' codes, so its path is untimed in the SDC. Setup repair after the clock tree now upsizes the output path, in about 20 s of CPU.

**TDC sign far from lock in the model.** With the TDC word read at the rising edge the plant measured an edge in the second half of the period against the reference edge before it, so the edge read late, and the model never locked at N = 22 at tt and ff or at N = 28 at ff. The TDC's line carries the reference's own waveform (read from the netlist, not simulated), so a stop more than the line's 16 steps after the falling edge finds the line low and reads early. The plant now measures such an edge against the next reference edge, and every N locks at every corner again (1.94 to 2.21 us). Within 16 steps after the falling edge the line is low at its first taps and high beyond, so the real word then counts an in-range error of either sign half a period from lock. The plant models that window now (see the next note).

**False lock in the TDC's half-period window.** With the window in the plant, the word reads 16 minus the code of the stop against the falling edge for a stop within about 7 steps of that edge, and 0 at the window's centre, an unstable point. A logic bench fast start at ss with the divided edge on that centre raised lock at cycle 35 with the divided edge 1,997 ps from the rising edge, because the ss preset code is only 31 ppm off frequency and the phase stayed in the window for the 32 good cycles. Lock fell at 0.384 us and rose at the right phase at 1.576 us. The lock count and the tracking error read the TDC word alone. The sequencer now also reads the integer phase from the counter. Beyond one count from lock it steers at full scale in the phase's direction and holds the integrator during the boost, counts no cycle towards lock and every cycle towards its loss, and keeps the rail acquisition from handing over to the TDC. The nine window cases (4 steps before, on and 4 steps after the centre at each corner's record) lock at the right phase in 109 to 135 cycles at tt, 77 to 78 at ss and 403 to 421 at ff, and the model bench's rows did not move.

**A gain write in the model's step run.** With the gain scale a write of Kp reaches the loop within 24 cycles, so the step run that checks that the agreement figure sees a doubled or halved Kp wrote its register on the first edge and read 0.0% for both. The run now writes Kp on a plant held at the preset codes, waits 32 cycles and restarts fast by a write of N on the step's first edge. That restart corrects one edge earlier than a release from reset, so the scaled runs are read against one with Kp written back as read: 68.0% for Kp times 2 and 38.8% for Kp times 0.5.

**Rail watch lost to slipping cycles.** On the ff band record taken with the bias resistors, a target needing fine 125 at band 63 at N = 22, 29 LSB beyond the rail, passed the search's count test and entered TRACK. The divided edge slipped cycles, the proportional kicks lifted the code off the rail, and the rail watch, which cleared its count on every cycle off the rail, never reached its 64 cycles, so the loop stayed in TRACK without lock or cal_fail (fine 92 after 1,500 cycles). The same run failed on the earlier logic. A cycle off the rail now takes one count back instead of clearing it, and every reach case passes (tests/rtl/tb_reach.sv over the new records).

**Reset hop offset after the bias resistors.** The bias resistors raised the band step at tt to 35.07 fine LSB at the 6.5 GHz code, 1.07 from the reset hop offset of 34, against the one LSB that tests/test_cases.py allows. The reset gains' products, the gain scale's design value and the logic's sign and gain tests all rest on 34, so moving the reset to 35 changes the gain 24 cycles after every reset unless the products move with it. The test stays in as a listed miss (xfail). A fast start with MEASURED written to OFFSET, as the start-up guide asks, does not use the reset value.

**Hop error with a stored offset 3 LSB off.** In logic bench ramps at ss and N = 28 whose first drift hop crosses the carry of band 7 to 8, the stored offset was forced off at the start. The hop reached 0.32 UI at -3 LSB and 0.29 UI at +3 LSB, against 0.25 UI, and 0.19 to 0.20 UI at 2 LSB; lock held in every ramp. Each LSB of offset error adds about 0.09 UI at ss and N = 28 even with the boosted gains, so the hop tolerates about 2.5 LSB. The 2 LSB budget (the carry's 1 LSB and 1 LSB of measurement) holds, and the 3 LSB ramps stay in the bench as listed misses. Not mended: a higher post-hop gain would need the loop's stability checked again.

**First pair of a mismatch run read out of order.** At wire_scale 2 at ss the mismatch bench stopped at seed 3 on a code out of order in a transient's first pair (6 at -57.76 ps, 5 at -56.53 ps). The first pair of a transient reads high, as the TDC bench had found before. Both benches now lead every batch with a lone start through one shared function. At wire_scale 1 boundary 5 moved about 1 ps later and the worst figures by under 0.05 ps.

**Code 8 at doubled wires under mismatch.** At wire_scale 2 at ss code 8 runs from -31.5 to -8.4 ps at seed 6, so tdc_code8_edge reads 31.5 ps against 20, and code 8's centre sits 7 to 20 ps early at every seed. The replica load centres code 8 at wire_scale 1 only. With the balanced TDC (the next note but one) the mismatch bench at ss reads tdc_code8_edge 16.65 ps, tdc_code8_centre 6.54 ps and DNL 0.327 LSB at wire_scale 2, and 13.55 ps, 3.83 ps and 0.278 LSB at wire_scale 1.

**Loop gain at doubled wire loads.** With every wire load doubled the fine LSB falls by about a fifth at every corner (4.55 to 3.65 MHz at tt, 7.55 to 5.98 at ss, 2.80 to 2.26 at ff), because the wire on each fine unit's inner net cuts the unit's step, and the band step grows from 34 to 42 fine LSB. The logic's reset gains and hop offset are set for wire_scale 1, so at ff the model's bandwidth fell to 2.57 MHz, under the 3 MHz row, and the hop error rose from 0.051 to 0.118 UI (doc/wire_load_report.md). Holding the fine LSB in hertz to one value was rejected, because the 26/N scale and the corner tracking of the fine gain against the TDC step rely on the LSB as it is. The logic now scales Kp and Ki by the stored band step over 34 LSB, held between 1/2 and 2; after a search the step comes from OFFSET's measurement, and after a fast start from the OFFSET register, filled from an earlier lock's MEASURED read-back. At wire_scale 2 the model's bandwidth then reads 3.28 to 3.49 MHz at ff, 3.84 to 4.09 at tt and 4.29 to 4.41 at ss, and the ff hop error 0.072 UI (model bench runs of the logic with the scale, before the DCO's off-state bias).

**TDC centre at doubled wire loads.** Code 8's centre moved by -7.7 ps at tt and -4.9 ps at ff with doubled wire loads. Runs at tt with parts of the TDC's wire loads held at 1 split it: the sense-amplifier flops' inner nets alone at 1 gave -4.7 ps, the TDC's top-level nets alone at 1 gave -3.3 ps, and the start buffer and splitter nets alone at 1 gave -9.5 ps. The six replica stages were a quarter of a line stage wide, so wire weighed four times as much on each replica net as on a tap, and the flops' 2-fin cores left wire about a third of the load on their inner nets. Each replica stage is now a full 8-fin line stage loaded as a tap, and the flop's tail, input pair and cross-coupled pair have 4 fins. With the same 453 devices code 8's centre moves by -1.7, -2.3 and -1.4 ps at tt, ss and ff between the wire scales.

**Stop buffer dummy after the splitter change.** Npdn and Npdp still copied a 1-fin splitter input after the splitter went to 2 fins, and Cr6 had trimmed the difference out at tt only. They now have 2 fins, and Cr6 only sets code 8's centre behind the core's drivers.

**Mismatch bench's first guess after the flop change.** The 4-fin flop samples 0.88 line steps after its clock at wire_scale 1 (1.04 at 2), not 1.1, so the bench's first guesses of each boundary missed and its work rose to 23.1e6 against 16.5e6. With a guess of 0.95 steps it reads 15.1e6.

**Boundaries at the core's spacing.** At tt, pairs 4 ns apart, as the core sees its stops, read both code-8 boundaries 0.6 to 0.8 ps earlier than the bench's closer pairs, and at ten times the work of a TDC measurement if the whole search ran at that spacing. A longer time-step limit through the idle time did not serve: at 10 and 20 ps the runs stopped at "timestep too small" in ref_buffer, and the 10 ps run read the line step as 11.66 ps against 11.07 ps at 3 ps. The search now runs at the bench's spacing as before and only places the final pairs. One transient with a lone start and four pairs a reference period apart, two around each boundary 0.7 ps below the search's figure, reads both boundaries at the core's spacing. It moved them by -0.73 and -0.68 ps at tt, -0.70 and -0.73 ps at ss and -0.71 and -0.66 ps at ff, and a TDC measurement takes 5.3 to 5.6 million points times devices against 1.5 million. The tdc_mismatch bench still reads its eight seeds at its own spacing, at a 1.6 ps resolution, since at the core's spacing it would take about ten times its budget. Its edges would stand about 0.7 ps earlier there, which moves tdc_code8_edge (16.65 ps at wire_scale 2 against 20) and tdc_code8_centre by at most that much.

**Jitter stretch at ss.** With the boundaries read at the core's spacing the model bench read 4.07 ps at ss and 4.04 ps at ss with doubled wire loads, against the 4 ps stretch goal, and the model run set the figure. Three attempts were run with the model bench at ss and wire_scale 2. A Kp of 16 in place of 20 read 4.11 ps, and at ff with doubled wires it took the bandwidth down to 2.17 MHz, lock to 5.1 us, with one ramp drop and a 0.35 UI hop. With DCO noise the loop is open inside the TDC's middle code, so the wander fills it at any gain, and model sweeps of Kp from 16 to 28 and Ki from 6 to 15 stayed near 4 ps inside the bandwidth window. A one-cycle kick of four times Kp when an error of one follows code 8 read 3.34 ps, but it damped the loop, removed the peaking and lowered the bandwidth by about 9%, to 2.99 MHz at ff with doubled wires. A second-order sigma-delta dither of the fine code read 3.53 ps with the bandwidth unchanged, and is kept. Its wider phase excursion first took the logic bench's hop with a stored offset 2 LSB off from 0.21 to 0.25 UI, so the second stage holds at the acquisition gains, which include the boost after a hop, and that hop reads 0.22 UI. The estimate's fine-code share rose from 0.82 to 1.26 ps, since more of the dither's noise lies near the 100 MHz band edge, while the model run, which carries both, fell. The routed logic grew from 6,976 to 7,215 cells.

**Kick linearity set by the kick run's time step.** At wire_scale 1 the kick run at ff read 6.8% at band 41 fine 36 and 10.3% at band 40 fine 49, and with doubled wire loads 14.7% at tt and 13.3% at ff, against 10%. Runs of the kick deck alone split the cause. At 64 points a period (2.4 ps) the larger kicks read 4 to 15% off the smaller ones with no order in kick size (1, 2 and 4 fC) or in step (48 to 96 points), and kicks of no charge still moved edges by up to 21 fs, so the reading measured the time grid, not the ring. At 128 points every corner and wire load read 1.5 to 3%, and 160 points moved that by under 1%. The kick run now uses 128 points a period, with 16 kicks of 2 fC and 4 of 4 fC and a quiet period after every six kicks, so that the drift fit has two clean edges in a row along the run (without them the larger kicks at ff read 5% off) and the model bench stays inside its work budget. The model bench reads isf_linearity 2.0, 1.9 and 2.3% at tt, ss and ff, and 2.1, 2.2 and 2.5% with doubled wire loads.

**Bench stimuli at doubled wire loads.** The first wire_scale 2 run stopped most benches. The TDC bench raised tc a fixed 40 ps after its ck2 source edge, which broke the retiming flop's hold at ss with doubled wires, so stop crept up early; tc now moves half a bench ck2 period after each ck2 edge, near the core's own 56 to 93 ps. TDC outputs settled up to 229 ps after stop next to a boundary, past the read at 220 ps; a flop still deciding at the read now marks its pair as lying on that boundary, while two such outputs, one that never settles, or another output moving still fail. The divider benches read tc at ck2's falling edge, where it rose at ss with doubled wires; they read it halfway to the next rising edge now. The model bench's first divider run at ss and 0 °C saw no reload, because the DCO's slow first cycles knocked the counter out of its preset state; it runs once more, a whole count longer. At wire_scale 1 these moved the ss TDC's 7-to-8 boundary by 0.14 ps in runs with 0.1 ps pair spacing (0.54 ps on the bench's 0.8 ps search grid).

## CI

**CI over its CPU budget.** With the logic, switch and mismatch benches, the jitter estimate and the TDC's couplers, the clean-clone CI took 12,462 s of CPU with simulations on every core, against 11,000 s. The couplers add 64 devices to every TDC run, and the settling run grew from about 910 to about 1,150 s a corner. The settling run now stops five cycles after lock rises instead of ten (about 130 s a corner), the planted DCO slip reruns the model bench at ff, and the mismatch bench reads codes 5 to 11 at a 5 ps step. A limit of half the cores on simulations, tried to cut the CPU lost to contention, gave no less CPU on the same decks and twice the wall time, so it was dropped. The same fixed DCO deck took 6.4 s of CPU alone at midday and 10.4 to 12.1 s in the afternoon, so this machine's CPU figures move by about 40% with its host's load. The next clean-clone CI, on the same benches, took 11,814 s. Profiling the settling run with `perf` put 80% of its CPU in the BSIM-CMG evaluation and its library calls and 2.6 Newton iterations in each time point whatever the tolerances, so the time points set the cost; the settling run's 6 ps limit (above) took it to 10,285 s in the clean-clone CI that followed, with the settling run at 540 to 550 s a corner.
