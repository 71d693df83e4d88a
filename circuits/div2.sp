* Divide-by-2

* Junctions follow nfin and the diffusion geometry of sitad/junction.py, shared inside stacks

.subckt div2 vdd vss clk q qb

* sample the fed-back state while clk is low
Np1 a x vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=3.4e-08  $ stacked pull-up, min fin toggles past 19 GHz at ss
Np2 s1 clk a vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08  $ min fin keeps the osc load light
Nn1 s1 x vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ min fin, no wider than the discharge path

* evaluate on the rising edge
Np3 s2 clk vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ precharge has half a period
Nn2 s2 s1 b vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08  $ min fin toggles past 19 GHz at ss
Nn3 b clk vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=3.4e-08  $ min fin keeps the osc load light

* hold while clk is low
Np4 x s2 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ drives one inverter and the feedback
Nn4 x s2 c vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08  $ drives one inverter and the feedback
Nn5 c clk vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=3.4e-08  $ min fin keeps the osc load light

* buffer ck2
Np6 y x vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ taper of 3 into the ck2 driver
Nn6 y x vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ taper of 3 into the ck2 driver
Np7 q y vdd vdd pmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(3),1)} asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07  $ six flop clocks and ck2b
Nn7 q y vss vss nmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(3),1)} asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07  $ six flop clocks and ck2b

* derive ck2b
Np8 qb q vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ one flop clock
Nn8 qb q vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ one flop clock

Ca a vss {cwire*cscale*wire_scale}
Cs1 s1 vss {cwire*cscale*wire_scale}
Cs2 s2 vss {cwire*cscale*wire_scale}
Cb b vss {cwire*cscale*wire_scale}
Cx x vss {cwire*cscale*wire_scale}
Cc c vss {cwire*cscale*wire_scale}
Cy y vss {cwire*cscale*wire_scale}

.ends div2
