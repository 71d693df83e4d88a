* inverter-line tdc

* Junctions follow nfin and the diffusion geometry of sitad/junction.py, shared inside stacks

* sense-amplifier flop with hold latch
.subckt tdc_saff vdd vss clk inp inn q

* strongarm core
Ntail tail clk vss vss nmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(4),1)} asej=3.672e-15 adej=1.836e-15 psej=1.76e-07 pdej=3.4e-08 $ four fins keep the tail's wire a small share of its load
Ninp xa inp tail vss nmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(4),1)} asej=1.836e-15 adej=3.672e-15 psej=3.4e-08 pdej=1.76e-07 $ four fins, so that wire on xa, xb and tail moves the sampling instant little
Ninn xb inn tail vss nmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(4),1)} asej=1.836e-15 adej=3.672e-15 psej=3.4e-08 pdej=1.76e-07 $ matches Ninp
Nna outn outp xa vss nmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(4),1)} asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07 $ same as the input pair
Nnb outp outn xb vss nmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(4),1)} asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07 $ matches Nna
Npa outn outp vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ only holds the high side
Npb outp outn vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ matches Npa

* Keep a discharge path for the low side after the taps cross over. The line goes on
* switching during the decision and would otherwise cut off the winning input device.
Nsh xa vdd xb vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, only has to hold the decision

* precharge
Nrn outn clk vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, recharges in under 50 ps
Nrp outp clk vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ matches Nrn
Nra xa clk vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, clears the last decision
Nrb xb clk vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ matches Nra

* hold latch
Nls q outn vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(2),1)} asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 $ twice the keeper, sets q
Nlr qb outp vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(2),1)} asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 $ twice the keeper, resets q
Nkn1 q qb vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum keeper, drives the 0.64 fF load
Nkp1 q qb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum keeper
Nkn2 qb q vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum keeper
Nkp2 qb q vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum keeper

* wire loads
Ctail tail vss {cwire*cscale*wire_scale}
Cxa xa vss {cwire*cscale*wire_scale}
Cxb xb vss {cwire*cscale*wire_scale}
Coutn outn vss {cwire*cscale*wire_scale}
Coutp outp vss {cwire*cscale*wire_scale}
Cqb qb vss {cwire*cscale*wire_scale}
.ends tdc_saff

.subckt tdc vdd vss start stop q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15

* start buffer
Nsa1 sb start vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(2),1)} asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 $ copied by the stop buffer's Npa1
Nsa2 sb start vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(2),1)} asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 $ copied by the stop buffer's Npa2
Nsb1 tap0 sb vss vss nmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 $ line slope into the 16-flop dummy
Nsb2 tap0 sb vdd vdd pmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 $ line slope into the 16-flop dummy

* dummy clock load
Ndn vss tap0 vss vss nmos_lvt l=20n nfin=64 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(64),1)} asej=5.8752e-14 adej=5.8752e-14 psej=1.796e-06 pdej=1.796e-06 $ 16 flop tails of 4 fins
Ndp vdd tap0 vdd vdd pmos_lvt l=20n nfin=64 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(64),1)} asej=5.8752e-14 adej=5.8752e-14 psej=1.796e-06 pdej=1.796e-06 $ 16 flops of 4 precharge fins

* delay line
Nn1 tap1 tap0 vss vss nmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 $ eight fins halve the drift between the two lines
Np1 tap1 tap0 vdd vdd pmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 $ eight fins halve the drift between the two lines
Nn2 tap2 tap1 vss vss nmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 $ eight fins halve the drift between the two lines
Np2 tap2 tap1 vdd vdd pmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 $ eight fins halve the drift between the two lines
Nn3 tap3 tap2 vss vss nmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 $ eight fins halve the drift between the two lines
Np3 tap3 tap2 vdd vdd pmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 $ eight fins halve the drift between the two lines
Nn4 tap4 tap3 vss vss nmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 $ eight fins halve the drift between the two lines
Np4 tap4 tap3 vdd vdd pmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 $ eight fins halve the drift between the two lines
Nn5 tap5 tap4 vss vss nmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 $ eight fins halve the drift between the two lines
Np5 tap5 tap4 vdd vdd pmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 $ eight fins halve the drift between the two lines
Nn6 tap6 tap5 vss vss nmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 $ eight fins halve the drift between the two lines
Np6 tap6 tap5 vdd vdd pmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 $ eight fins halve the drift between the two lines
Nn7 tap7 tap6 vss vss nmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 $ eight fins halve the drift between the two lines
Np7 tap7 tap6 vdd vdd pmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 $ eight fins halve the drift between the two lines
Nn8 tap8 tap7 vss vss nmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 $ eight fins halve the drift between the two lines
Np8 tap8 tap7 vdd vdd pmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 $ eight fins halve the drift between the two lines
Nn9 tap9 tap8 vss vss nmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 $ eight fins halve the drift between the two lines
Np9 tap9 tap8 vdd vdd pmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 $ eight fins halve the drift between the two lines
Nn10 tap10 tap9 vss vss nmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 $ eight fins halve the drift between the two lines
Np10 tap10 tap9 vdd vdd pmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 $ eight fins halve the drift between the two lines
Nn11 tap11 tap10 vss vss nmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 $ eight fins halve the drift between the two lines
Np11 tap11 tap10 vdd vdd pmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 $ eight fins halve the drift between the two lines
Nn12 tap12 tap11 vss vss nmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 $ eight fins halve the drift between the two lines
Np12 tap12 tap11 vdd vdd pmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 $ eight fins halve the drift between the two lines
Nn13 tap13 tap12 vss vss nmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 $ eight fins halve the drift between the two lines
Np13 tap13 tap12 vdd vdd pmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 $ eight fins halve the drift between the two lines
Nn14 tap14 tap13 vss vss nmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 $ eight fins halve the drift between the two lines
Np14 tap14 tap13 vdd vdd pmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 $ eight fins halve the drift between the two lines
Nn15 tap15 tap14 vss vss nmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 $ eight fins halve the drift between the two lines
Np15 tap15 tap14 vdd vdd pmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 $ eight fins halve the drift between the two lines
Nn16 tap16 tap15 vss vss nmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 $ eight fins halve the drift between the two lines
Np16 tap16 tap15 vdd vdd pmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 $ eight fins halve the drift between the two lines

* stage delay loads: 3.67 fF a tap with its flop input and couplers sets the line stage near
* 11 ps at tt (11.04 ps with junctions in the TDC bench)
Cd1 tap1 vss {3.67e-15*cscale}
Cd2 tap2 vss {3.67e-15*cscale}
Cd3 tap3 vss {3.67e-15*cscale}
Cd4 tap4 vss {3.67e-15*cscale}
Cd5 tap5 vss {3.67e-15*cscale}
Cd6 tap6 vss {3.67e-15*cscale}
Cd7 tap7 vss {3.67e-15*cscale}
Cd8 tap8 vss {3.67e-15*cscale}
Cd9 tap9 vss {3.67e-15*cscale}
Cd10 tap10 vss {3.67e-15*cscale}
Cd11 tap11 vss {3.67e-15*cscale}
Cd12 tap12 vss {3.67e-15*cscale}
Cd13 tap13 vss {3.67e-15*cscale}
Cd14 tap14 vss {3.67e-15*cscale}
Cd15 tap15 vss {3.67e-15*cscale}
Cd16 tap16 vss {3.67e-15*cscale}

* Run a complement line beside the delay line so that every flop compares a rising tap
* with a falling one at mid supply. Against a fixed reference or a local inverter the
* flops on rising and falling taps sampled up to 5 ps apart.

* complement splitter
Nun1 sc sb vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(2),1)} asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 $ two fins, where one lagged the line by 7 ps
Nup1 sc sb vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(2),1)} asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 $ two fins, where one lagged the line by 7 ps
Nun2 tapc0 sc vss vss nmos_lvt l=20n nfin=12 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(12),1)} asej=1.1016e-14 adej=1.1016e-14 psej=3.92e-07 pdej=3.92e-07 $ falls as start rises, holds tapc3 onward within 0.9 ps of the line at tt
Nup2 tapc0 sc vdd vdd pmos_lvt l=20n nfin=9 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(9),1)} asej=8.262e-15 adej=8.262e-15 psej=3.11e-07 pdej=3.11e-07 $ sets sc's load and so the complement line's lag, nine fins centre it at tt

* complement line
Nnc1 tapc1 tapc0 vss vss nmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 $ copies the line stage
Npc1 tapc1 tapc0 vdd vdd pmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 $ copies the line stage
Nnc2 tapc2 tapc1 vss vss nmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 $ copies the line stage
Npc2 tapc2 tapc1 vdd vdd pmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 $ copies the line stage
Nnc3 tapc3 tapc2 vss vss nmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 $ copies the line stage
Npc3 tapc3 tapc2 vdd vdd pmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 $ copies the line stage
Nnc4 tapc4 tapc3 vss vss nmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 $ copies the line stage
Npc4 tapc4 tapc3 vdd vdd pmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 $ copies the line stage
Nnc5 tapc5 tapc4 vss vss nmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 $ copies the line stage
Npc5 tapc5 tapc4 vdd vdd pmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 $ copies the line stage
Nnc6 tapc6 tapc5 vss vss nmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 $ copies the line stage
Npc6 tapc6 tapc5 vdd vdd pmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 $ copies the line stage
Nnc7 tapc7 tapc6 vss vss nmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 $ copies the line stage
Npc7 tapc7 tapc6 vdd vdd pmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 $ copies the line stage
Nnc8 tapc8 tapc7 vss vss nmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 $ copies the line stage
Npc8 tapc8 tapc7 vdd vdd pmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 $ copies the line stage
Nnc9 tapc9 tapc8 vss vss nmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 $ copies the line stage
Npc9 tapc9 tapc8 vdd vdd pmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 $ copies the line stage
Nnc10 tapc10 tapc9 vss vss nmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 $ copies the line stage
Npc10 tapc10 tapc9 vdd vdd pmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 $ copies the line stage
Nnc11 tapc11 tapc10 vss vss nmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 $ copies the line stage
Npc11 tapc11 tapc10 vdd vdd pmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 $ copies the line stage
Nnc12 tapc12 tapc11 vss vss nmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 $ copies the line stage
Npc12 tapc12 tapc11 vdd vdd pmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 $ copies the line stage
Nnc13 tapc13 tapc12 vss vss nmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 $ copies the line stage
Npc13 tapc13 tapc12 vdd vdd pmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 $ copies the line stage
Nnc14 tapc14 tapc13 vss vss nmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 $ copies the line stage
Npc14 tapc14 tapc13 vdd vdd pmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 $ copies the line stage
Nnc15 tapc15 tapc14 vss vss nmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 $ copies the line stage
Npc15 tapc15 tapc14 vdd vdd pmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 $ copies the line stage
Nnc16 tapc16 tapc15 vss vss nmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 $ copies the line stage
Npc16 tapc16 tapc15 vdd vdd pmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 $ copies the line stage

* Tie every tap to its complement with a pair of one-fin inverters. Apart, the two lines
* walked up to 15 ps from each other under mismatch at ss, so each flop's inputs crossed
* far from mid supply and even and odd flops sampled apart.

* couplers
Ncn0 tapc0 tap0 vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, pulls the complement after the line
Ncp0 tapc0 tap0 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, pulls the complement after the line
Nln0 tap0 tapc0 vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, pulls the line after the complement
Nlp0 tap0 tapc0 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, pulls the line after the complement
Ncn1 tapc1 tap1 vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, pulls the complement after the line
Ncp1 tapc1 tap1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, pulls the complement after the line
Nln1 tap1 tapc1 vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, pulls the line after the complement
Nlp1 tap1 tapc1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, pulls the line after the complement
Ncn2 tapc2 tap2 vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, pulls the complement after the line
Ncp2 tapc2 tap2 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, pulls the complement after the line
Nln2 tap2 tapc2 vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, pulls the line after the complement
Nlp2 tap2 tapc2 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, pulls the line after the complement
Ncn3 tapc3 tap3 vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, pulls the complement after the line
Ncp3 tapc3 tap3 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, pulls the complement after the line
Nln3 tap3 tapc3 vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, pulls the line after the complement
Nlp3 tap3 tapc3 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, pulls the line after the complement
Ncn4 tapc4 tap4 vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, pulls the complement after the line
Ncp4 tapc4 tap4 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, pulls the complement after the line
Nln4 tap4 tapc4 vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, pulls the line after the complement
Nlp4 tap4 tapc4 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, pulls the line after the complement
Ncn5 tapc5 tap5 vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, pulls the complement after the line
Ncp5 tapc5 tap5 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, pulls the complement after the line
Nln5 tap5 tapc5 vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, pulls the line after the complement
Nlp5 tap5 tapc5 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, pulls the line after the complement
Ncn6 tapc6 tap6 vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, pulls the complement after the line
Ncp6 tapc6 tap6 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, pulls the complement after the line
Nln6 tap6 tapc6 vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, pulls the line after the complement
Nlp6 tap6 tapc6 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, pulls the line after the complement
Ncn7 tapc7 tap7 vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, pulls the complement after the line
Ncp7 tapc7 tap7 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, pulls the complement after the line
Nln7 tap7 tapc7 vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, pulls the line after the complement
Nlp7 tap7 tapc7 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, pulls the line after the complement
Ncn8 tapc8 tap8 vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, pulls the complement after the line
Ncp8 tapc8 tap8 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, pulls the complement after the line
Nln8 tap8 tapc8 vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, pulls the line after the complement
Nlp8 tap8 tapc8 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, pulls the line after the complement
Ncn9 tapc9 tap9 vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, pulls the complement after the line
Ncp9 tapc9 tap9 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, pulls the complement after the line
Nln9 tap9 tapc9 vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, pulls the line after the complement
Nlp9 tap9 tapc9 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, pulls the line after the complement
Ncn10 tapc10 tap10 vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, pulls the complement after the line
Ncp10 tapc10 tap10 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, pulls the complement after the line
Nln10 tap10 tapc10 vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, pulls the line after the complement
Nlp10 tap10 tapc10 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, pulls the line after the complement
Ncn11 tapc11 tap11 vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, pulls the complement after the line
Ncp11 tapc11 tap11 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, pulls the complement after the line
Nln11 tap11 tapc11 vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, pulls the line after the complement
Nlp11 tap11 tapc11 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, pulls the line after the complement
Ncn12 tapc12 tap12 vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, pulls the complement after the line
Ncp12 tapc12 tap12 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, pulls the complement after the line
Nln12 tap12 tapc12 vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, pulls the line after the complement
Nlp12 tap12 tapc12 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, pulls the line after the complement
Ncn13 tapc13 tap13 vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, pulls the complement after the line
Ncp13 tapc13 tap13 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, pulls the complement after the line
Nln13 tap13 tapc13 vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, pulls the line after the complement
Nlp13 tap13 tapc13 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, pulls the line after the complement
Ncn14 tapc14 tap14 vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, pulls the complement after the line
Ncp14 tapc14 tap14 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, pulls the complement after the line
Nln14 tap14 tapc14 vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, pulls the line after the complement
Nlp14 tap14 tapc14 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, pulls the line after the complement
Ncn15 tapc15 tap15 vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, pulls the complement after the line
Ncp15 tapc15 tap15 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, pulls the complement after the line
Nln15 tap15 tapc15 vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, pulls the line after the complement
Nlp15 tap15 tapc15 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, pulls the line after the complement

* complement delay loads, equal to the line's so that both lines keep step
Cdc1 tapc1 vss {3.67e-15*cscale}
Cdc2 tapc2 vss {3.67e-15*cscale}
Cdc3 tapc3 vss {3.67e-15*cscale}
Cdc4 tapc4 vss {3.67e-15*cscale}
Cdc5 tapc5 vss {3.67e-15*cscale}
Cdc6 tapc6 vss {3.67e-15*cscale}
Cdc7 tapc7 vss {3.67e-15*cscale}
Cdc8 tapc8 vss {3.67e-15*cscale}
Cdc9 tapc9 vss {3.67e-15*cscale}
Cdc10 tapc10 vss {3.67e-15*cscale}
Cdc11 tapc11 vss {3.67e-15*cscale}
Cdc12 tapc12 vss {3.67e-15*cscale}
Cdc13 tapc13 vss {3.67e-15*cscale}
Cdc14 tapc14 vss {3.67e-15*cscale}
Cdc15 tapc15 vss {3.67e-15*cscale}
Cdc16 tapc16 vss {3.67e-15*cscale}

* Use six replica stages, not seven and a half. The flop samples about 12 ps after its
* clock edge crosses mid supply, and the heavier load on the last stage centres code 8.
* Build each stage as a full line stage and load it as a tap. A quarter-width replica
* carried four times the line's share of wire, and code 8 moved by -7.7 ps at tt when the
* wire loads doubled.

* stop replica
Nrn1 rep1 stop vss vss nmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 $ a full line stage, so that wire weighs on each replica net as on a tap
Nrp1 rep1 stop vdd vdd pmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 $ a full line stage, so that wire weighs on each replica net as on a tap
Nrn2 rep2 rep1 vss vss nmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 $ a full line stage, so that wire weighs on each replica net as on a tap
Nrp2 rep2 rep1 vdd vdd pmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 $ a full line stage, so that wire weighs on each replica net as on a tap
Nrn3 rep3 rep2 vss vss nmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 $ a full line stage, so that wire weighs on each replica net as on a tap
Nrp3 rep3 rep2 vdd vdd pmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 $ a full line stage, so that wire weighs on each replica net as on a tap
Nrn4 rep4 rep3 vss vss nmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 $ a full line stage, so that wire weighs on each replica net as on a tap
Nrp4 rep4 rep3 vdd vdd pmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 $ a full line stage, so that wire weighs on each replica net as on a tap
Nrn5 rep5 rep4 vss vss nmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 $ a full line stage, so that wire weighs on each replica net as on a tap
Nrp5 rep5 rep4 vdd vdd pmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 $ a full line stage, so that wire weighs on each replica net as on a tap
Nrn6 rep6 rep5 vss vss nmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 $ a full line stage, so that wire weighs on each replica net as on a tap
Nrp6 rep6 rep5 vdd vdd pmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 $ a full line stage, so that wire weighs on each replica net as on a tap

* replica flop loads
Nre1 vss rep1 vss vss nmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(4),1)} asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07 $ one flop input
Nre2 vss rep2 vss vss nmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(4),1)} asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07 $ one flop input
Nre3 vss rep3 vss vss nmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(4),1)} asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07 $ one flop input
Nre4 vss rep4 vss vss nmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(4),1)} asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07 $ one flop input
Nre5 vss rep5 vss vss nmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(4),1)} asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07 $ one flop input
Nre6 vss rep6 vss vss nmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(4),1)} asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07 $ one flop input

* replica delay loads
Cr1 rep1 vss {4.0e-15*cscale} $ a tap's 3.67 fF and its couplers
Cr2 rep2 vss {4.0e-15*cscale}
Cr3 rep3 vss {4.0e-15*cscale}
Cr4 rep4 vss {4.0e-15*cscale}
Cr5 rep5 vss {4.0e-15*cscale}
Cr6 rep6 vss {6.5e-15*cscale} $ centres code 8 behind the core's start and stop drivers

* stop buffer
Npa1 pb rep6 vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(2),1)} asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 $ copies the start buffer
Npa2 pb rep6 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(2),1)} asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 $ copies the start buffer
Npb1 clk pb vss vss nmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 $ copies the start buffer
Npb2 clk pb vdd vdd pmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 $ copies the start buffer
Npdn vss pb vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(2),1)} asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 $ copies the splitter input, Nun1
Npdp vdd pb vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(2),1)} asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 $ copies the splitter input, Nup1

* dummy line load
Nxn clkend clk vss vss nmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 $ copies the first line stage
Nxp clkend clk vdd vdd pmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 $ copies the first line stage
Nxe vss clk vss vss nmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(4),1)} asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07 $ the first flop input

* flops
Xf0 vdd vss clk tap0 tapc0 q0 tdc_saff
Xf1 vdd vss clk tapc1 tap1 q1 tdc_saff
Xf2 vdd vss clk tap2 tapc2 q2 tdc_saff
Xf3 vdd vss clk tapc3 tap3 q3 tdc_saff
Xf4 vdd vss clk tap4 tapc4 q4 tdc_saff
Xf5 vdd vss clk tapc5 tap5 q5 tdc_saff
Xf6 vdd vss clk tap6 tapc6 q6 tdc_saff
Xf7 vdd vss clk tapc7 tap7 q7 tdc_saff
Xf8 vdd vss clk tap8 tapc8 q8 tdc_saff
Xf9 vdd vss clk tapc9 tap9 q9 tdc_saff
Xf10 vdd vss clk tap10 tapc10 q10 tdc_saff
Xf11 vdd vss clk tapc11 tap11 q11 tdc_saff
Xf12 vdd vss clk tap12 tapc12 q12 tdc_saff
Xf13 vdd vss clk tapc13 tap13 q13 tdc_saff
Xf14 vdd vss clk tap14 tapc14 q14 tdc_saff
Xf15 vdd vss clk tapc15 tap15 q15 tdc_saff

* wire loads
Csb sb vss {cwire*cscale*wire_scale}
Ctap0 tap0 vss {cwire*cscale*wire_scale}
Ctap1 tap1 vss {cwire*cscale*wire_scale}
Ctap2 tap2 vss {cwire*cscale*wire_scale}
Ctap3 tap3 vss {cwire*cscale*wire_scale}
Ctap4 tap4 vss {cwire*cscale*wire_scale}
Ctap5 tap5 vss {cwire*cscale*wire_scale}
Ctap6 tap6 vss {cwire*cscale*wire_scale}
Ctap7 tap7 vss {cwire*cscale*wire_scale}
Ctap8 tap8 vss {cwire*cscale*wire_scale}
Ctap9 tap9 vss {cwire*cscale*wire_scale}
Ctap10 tap10 vss {cwire*cscale*wire_scale}
Ctap11 tap11 vss {cwire*cscale*wire_scale}
Ctap12 tap12 vss {cwire*cscale*wire_scale}
Ctap13 tap13 vss {cwire*cscale*wire_scale}
Ctap14 tap14 vss {cwire*cscale*wire_scale}
Ctap15 tap15 vss {cwire*cscale*wire_scale}
Ctap16 tap16 vss {cwire*cscale*wire_scale}
Csc sc vss {cwire*cscale*wire_scale}
Ctapc0 tapc0 vss {cwire*cscale*wire_scale}
Ctapc1 tapc1 vss {cwire*cscale*wire_scale}
Ctapc2 tapc2 vss {cwire*cscale*wire_scale}
Ctapc3 tapc3 vss {cwire*cscale*wire_scale}
Ctapc4 tapc4 vss {cwire*cscale*wire_scale}
Ctapc5 tapc5 vss {cwire*cscale*wire_scale}
Ctapc6 tapc6 vss {cwire*cscale*wire_scale}
Ctapc7 tapc7 vss {cwire*cscale*wire_scale}
Ctapc8 tapc8 vss {cwire*cscale*wire_scale}
Ctapc9 tapc9 vss {cwire*cscale*wire_scale}
Ctapc10 tapc10 vss {cwire*cscale*wire_scale}
Ctapc11 tapc11 vss {cwire*cscale*wire_scale}
Ctapc12 tapc12 vss {cwire*cscale*wire_scale}
Ctapc13 tapc13 vss {cwire*cscale*wire_scale}
Ctapc14 tapc14 vss {cwire*cscale*wire_scale}
Ctapc15 tapc15 vss {cwire*cscale*wire_scale}
Ctapc16 tapc16 vss {cwire*cscale*wire_scale}
Crep1 rep1 vss {cwire*cscale*wire_scale}
Crep2 rep2 vss {cwire*cscale*wire_scale}
Crep3 rep3 vss {cwire*cscale*wire_scale}
Crep4 rep4 vss {cwire*cscale*wire_scale}
Crep5 rep5 vss {cwire*cscale*wire_scale}
Crep6 rep6 vss {cwire*cscale*wire_scale}
Cpb pb vss {cwire*cscale*wire_scale}
Cclk clk vss {cwire*cscale*wire_scale}
Cclkend clkend vss {cwire*cscale*wire_scale}
.ends tdc
