* Programmable down-counter

* Junctions follow nfin and the diffusion geometry of sitad/junction.py, shared inside stacks

.subckt divcount_ff vdd vss d clk q

* sample d while clk is low
Np1 a d vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=3.4e-08  $ min fin, ck2 counts past 9 GHz at ff
Np2 s1 clk a vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08  $ min fin keeps the ck2 load light
Nn1 s1 d vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ min fin, so a late d cannot cut the evaluation short

* evaluate on the rising edge
Np3 s2 clk vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ precharge has half a period
Nn2 s2 s1 b vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08  $ min fin, ck2 counts past 9 GHz at ff
Nn3 b clk vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=3.4e-08  $ min fin keeps the ck2 load light

* hold while clk is low
Np4 x s2 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ drives one inverter
Nn4 x s2 c vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08  $ drives one inverter
Nn5 c clk vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=3.4e-08  $ min fin keeps the ck2 load light

* drive the logic
Np5 q x vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ up to four gate loads
Nn6 q x vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ up to four gate loads

Ca a vss {cwire*cscale*wire_scale}
Cs1 s1 vss {cwire*cscale*wire_scale}
Cs2 s2 vss {cwire*cscale*wire_scale}
Cb b vss {cwire*cscale*wire_scale}
Cx x vss {cwire*cscale*wire_scale}
Cc c vss {cwire*cscale*wire_scale}

.ends divcount_ff

.subckt divcount vdd vss clk m0 m1 m2 m3 tc q0 q1 q2 q3 tg

* state and toggle flops
xf0 vdd vss n0 clk s0b divcount_ff
xf1 vdd vss n1 clk s1b divcount_ff
xf2 vdd vss n2 clk s2b divcount_ff
xf3 vdd vss n3 clk s3b divcount_ff
xftg vdd vss ntg clk tgb divcount_ff

* restore true state
Npq0 q0 s0b vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ capture input and two gates
Nnq0 q0 s0b vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ capture input and two gates
Npq1 q1 s1b vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ capture input and three gates
Nnq1 q1 s1b vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ capture input and three gates
Npq2 q2 s2b vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ capture input and three gates
Nnq2 q2 s2b vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ capture input and three gates
Npq3 q3 s3b vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ capture input and two gates
Nnq3 q3 s3b vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ capture input and two gates
Nptg tg tgb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ capture input and one gate
Nntg tg tgb vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ capture input and one gate

* decode state 1
Npc1 c23p q3 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=3.4e-08  $ one gate load
Npc2 c23 q2 c23p vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08  $ one gate load
Nnc1 c23 q3 vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ one gate load
Nnc2 c23 q2 vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ one gate load
Npe1 ep q1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=3.4e-08  $ one gate load
Npe2 e s0b ep vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08  $ one gate load
Nne1 e q1 vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ one gate load
Nne2 e s0b vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ one gate load
Nptb1 tcb c23 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ inverter and tg gate
Nptb2 tcb e vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ inverter and tg gate
Nntb1 tcb c23 tbn vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08  $ inverter and tg gate
Nntb2 tbn e vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=3.4e-08  $ inverter and tg gate
Nptc tc tcb vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(2),1)} asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07  $ five gates, the div flop and the port wire
Nntc tc tcb vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(2),1)} asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07  $ five gates, the div flop and the port wire

* borrow chain
Npb1a b1p q1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=3.4e-08  $ three gate loads
Npb1b b1 q0 b1p vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08  $ three gate loads
Nnb1a b1 q1 vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ three gate loads
Nnb1b b1 q0 vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ three gate loads
Npb1i b1b b1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ two gate loads
Nnb1i b1b b1 vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ two gate loads
Npb2a b2p q2 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=3.4e-08  $ two gate loads
Npb2b b2 b1b b2p vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08  $ two gate loads
Nnb2a b2 q2 vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ two gate loads
Nnb2b b2 b1b vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ two gate loads
Npb2i b2b b2 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ one gate load
Nnb2i b2b b2 vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ one gate load

* next bit 0, inverted
Np0a h0 s0b vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=3.4e-08  $ one flop input
Np0b n0 tc h0 vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08  $ one flop input
Np0c n0 m0 h0 vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08  $ one flop input
Nn0a n0 s0b vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ one flop input
Nn0b n0 tc k0 vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08  $ one flop input
Nn0c k0 m0 vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=3.4e-08  $ one flop input

* next bit 1, inverted
Np1a h1a q1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=3.4e-08  $ one flop input
Np1b h1a q0 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=3.4e-08  $ one flop input
Np1c h1b tc h1a vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=4.59e-16 adej=4.59e-16 psej=3.4e-08 pdej=3.4e-08  $ one flop input
Np1d h1b m1 h1a vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=4.59e-16 adej=4.59e-16 psej=3.4e-08 pdej=3.4e-08  $ one flop input
Np1e n1 b1 h1b vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08  $ one flop input
Nn1a n1 q1 k1a vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08  $ one flop input
Nn1b k1a q0 vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=3.4e-08  $ one flop input
Nn1c n1 tc k1b vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08  $ one flop input
Nn1d k1b m1 vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=3.4e-08  $ one flop input
Nn1e n1 b1 vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ one flop input

* next bit 2, inverted
Np2a h2a q2 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=3.4e-08  $ one flop input
Np2b h2a b1b vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=3.4e-08  $ one flop input
Np2c h2b s2b h2a vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=4.59e-16 adej=4.59e-16 psej=3.4e-08 pdej=3.4e-08  $ one flop input
Np2d h2b b1 h2a vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=4.59e-16 adej=4.59e-16 psej=3.4e-08 pdej=3.4e-08  $ one flop input
Np2e n2 tc h2b vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08  $ one flop input
Np2f n2 m2 h2b vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08  $ one flop input
Nn2a n2 q2 k2a vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08  $ one flop input
Nn2b k2a b1b vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=3.4e-08  $ one flop input
Nn2c n2 s2b k2b vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08  $ one flop input
Nn2d k2b b1 vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=3.4e-08  $ one flop input
Nn2e n2 tc k2c vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08  $ one flop input
Nn2f k2c m2 vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=3.4e-08  $ one flop input

* next bit 3, inverted
Np3a h3a q3 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=3.4e-08  $ one flop input
Np3b h3a b2b vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=3.4e-08  $ one flop input
Np3c h3b s3b h3a vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=4.59e-16 adej=4.59e-16 psej=3.4e-08 pdej=3.4e-08  $ one flop input
Np3d h3b b2 h3a vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=4.59e-16 adej=4.59e-16 psej=3.4e-08 pdej=3.4e-08  $ one flop input
Np3e n3 tc h3b vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08  $ one flop input
Np3f n3 m3 h3b vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08  $ one flop input
Nn3a n3 q3 k3a vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08  $ one flop input
Nn3b k3a b2b vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=3.4e-08  $ one flop input
Nn3c n3 s3b k3b vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08  $ one flop input
Nn3d k3b b2 vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=3.4e-08  $ one flop input
Nn3e n3 tc k3c vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08  $ one flop input
Nn3f k3c m3 vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=3.4e-08  $ one flop input

* next toggle bit, inverted
Npga hg tg vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=3.4e-08  $ one flop input
Npgb hg tcb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=3.4e-08  $ one flop input
Npgc ntg tgb hg vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08  $ one flop input
Npgd ntg tc hg vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08  $ one flop input
Nnga ntg tg kga vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08  $ one flop input
Nngb kga tcb vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=3.4e-08  $ one flop input
Nngc ntg tgb kgb vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08  $ one flop input
Nngd kgb tc vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=3.4e-08  $ one flop input

Cn0 n0 vss {cwire*cscale*wire_scale}
Cs0b s0b vss {cwire*cscale*wire_scale}
Cn1 n1 vss {cwire*cscale*wire_scale}
Cs1b s1b vss {cwire*cscale*wire_scale}
Cn2 n2 vss {cwire*cscale*wire_scale}
Cs2b s2b vss {cwire*cscale*wire_scale}
Cn3 n3 vss {cwire*cscale*wire_scale}
Cs3b s3b vss {cwire*cscale*wire_scale}
Cntg ntg vss {cwire*cscale*wire_scale}
Ctgb tgb vss {cwire*cscale*wire_scale}
Cc23p c23p vss {cwire*cscale*wire_scale}
Cc23 c23 vss {cwire*cscale*wire_scale}
Cep ep vss {cwire*cscale*wire_scale}
Ce e vss {cwire*cscale*wire_scale}
Ctcb tcb vss {cwire*cscale*wire_scale}
Ctbn tbn vss {cwire*cscale*wire_scale}
Cb1p b1p vss {cwire*cscale*wire_scale}
Cb1 b1 vss {cwire*cscale*wire_scale}
Cb1b b1b vss {cwire*cscale*wire_scale}
Cb2p b2p vss {cwire*cscale*wire_scale}
Cb2 b2 vss {cwire*cscale*wire_scale}
Cb2b b2b vss {cwire*cscale*wire_scale}
Ch0 h0 vss {cwire*cscale*wire_scale}
Ck0 k0 vss {cwire*cscale*wire_scale}
Ch1a h1a vss {cwire*cscale*wire_scale}
Ch1b h1b vss {cwire*cscale*wire_scale}
Ck1a k1a vss {cwire*cscale*wire_scale}
Ck1b k1b vss {cwire*cscale*wire_scale}
Ch2a h2a vss {cwire*cscale*wire_scale}
Ch2b h2b vss {cwire*cscale*wire_scale}
Ck2a k2a vss {cwire*cscale*wire_scale}
Ck2b k2b vss {cwire*cscale*wire_scale}
Ck2c k2c vss {cwire*cscale*wire_scale}
Ch3a h3a vss {cwire*cscale*wire_scale}
Ch3b h3b vss {cwire*cscale*wire_scale}
Ck3a k3a vss {cwire*cscale*wire_scale}
Ck3b k3b vss {cwire*cscale*wire_scale}
Ck3c k3c vss {cwire*cscale*wire_scale}
Chg hg vss {cwire*cscale*wire_scale}
Ckga kga vss {cwire*cscale*wire_scale}
Ckgb kgb vss {cwire*cscale*wire_scale}

.ends divcount
