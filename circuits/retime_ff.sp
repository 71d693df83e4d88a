* Retiming flop

* Junctions follow nfin and the diffusion geometry of sitad/junction.py, shared inside stacks

.subckt retime_ff vdd vss d clk q

* sample d while clk is low
Np1 a d vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=3.4e-08  $ min fin, ample at 5 GHz
Np2 s1 clk a vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08  $ min fin keeps the clock load light
Nn1 s1 d vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ min fin, so a late d cannot cut the evaluation short

* evaluate on the rising edge
Np3 s2 clk vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ precharge has half a period
Nn2 s2 s1 b vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08  $ min fin, discharge well under 10 ps
Nn3 b clk vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=3.4e-08  $ min fin keeps the clock load light

* hold while clk is low
Np4 x s2 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  $ drives the output inverter only
Nn4 x s2 c vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08  $ drives the output inverter only
Nn5 c clk vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(1),1)} asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=3.4e-08  $ min fin keeps the clock load light

* drive the output
Np5 q x vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(4),1)} asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07  $ five capture clocks or 2 fF of tdc stop, edges under 20 ps at ss
Nn6 q x vss vss nmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(4),1)} asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07  $ five capture clocks or 2 fF of tdc stop, edges under 20 ps at ss

Ca a vss {cwire*cscale*wire_scale}
Cs1 s1 vss {cwire*cscale*wire_scale}
Cs2 s2 vss {cwire*cscale*wire_scale}
Cb b vss {cwire*cscale*wire_scale}
Cx x vss {cwire*cscale*wire_scale}
Cc c vss {cwire*cscale*wire_scale}

.ends retime_ff
