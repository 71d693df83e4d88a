* Reference buffer

* Junctions follow nfin and the diffusion geometry of sitad/junction.py, shared inside stacks

.subckt ref_buffer vdd vss in out

* square the pad edge
Nn1 mid in vss vss nmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(4),1)} asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07  $ small input load on the 50 Ohm source
Np1 mid in vdd vdd pmos_lvt l=20n nfin=5 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(5),1)} asej=4.59e-15 adej=4.59e-15 psej=2.03e-07 pdej=2.03e-07  $ 5/4 balances rise and fall at ss

* drive clk_ref
Nn2 out mid vss vss nmos_lvt l=20n nfin=12 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(12),1)} asej=1.1016e-14 adej=1.1016e-14 psej=3.92e-07 pdej=3.92e-07  $ about 3 fF of TDC, ckr and logic clock under 12 ps at ss
Np2 out mid vdd vdd pmos_lvt l=20n nfin=16 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(16),1)} asej=1.4688e-14 adej=1.4688e-14 psej=5e-07 pdej=5e-07  $ same ratio as the first stage

Cmid mid vss {cwire*cscale*wire_scale}

.ends ref_buffer
