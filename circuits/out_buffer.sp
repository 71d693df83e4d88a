* Output clock buffer

* Junctions follow nfin and the diffusion geometry of sitad/junction.py, shared inside stacks

.subckt out_buffer vdd vss in out

* light load on the ring buffer
Nn1 n1 in vss vss nmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(3),1)} asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07  $ keeps the osc load near 0.5 fF
Np1 n1 in vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(4),1)} asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07  $ 4/3 balances edges at ss

* taper by about three
Nn2 n2 n1 vss vss nmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(8),1)} asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07  $ taper 2.7
Np2 n2 n1 vdd vdd pmos_lvt l=20n nfin=11 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(11),1)} asej=1.0098e-14 adej=1.0098e-14 psej=3.65e-07 pdej=3.65e-07  $ taper 2.7

* drive 20 fF
Nn3 out n2 vss vss nmos_lvt l=20n nfin=24 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(24),1)} asej=2.2032e-14 adej=2.2032e-14 psej=7.16e-07 pdej=7.16e-07  $ 24.3 ps 10-90% edges into 20 fF at ss, inside the 25 ps target
Np3 out n2 vdd vdd pmos_lvt l=20n nfin=32 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(32),1)} asej=2.9376e-14 adej=2.9376e-14 psej=9.32e-07 pdej=9.32e-07  $ pmos weaker at ss, 32/24 balances rise and fall

Cn1 n1 vss {cwire*cscale*wire_scale}
Cn2 n2 vss {cwire*cscale*wire_scale}

.ends out_buffer
