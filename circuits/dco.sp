* Digitally controlled ring oscillator
* The bank instance lines were first typed by a script from the chosen sizes; the file is kept
* by hand since.

* Ring size
* A ring's phase noise falls with its power. At a figure of merit of -155 dBc/Hz, the 3.0 mW
* that this ring draws at 6.5 GHz (tt) gives L(1 MHz) near -83.5 dBc/Hz and 1.0 to 1.5 ps rms
* of DCO jitter from the 4 MHz loop bandwidth to 100 MHz. The ring devices were sized for that
* power before the banks were set.

* Band plan
* Band 0 at fine 0 must stay above 7.4 GHz at ss and band 63 at fine 96 below 5.2 GHz at ff,
* at wire_scale 1 and 2, so that 5.5 to 7.0 GHz stays in reach from 0 to 105 C. The band
* records ('python -m sitad.dco', doc/runs/dco_bands_*.csv, schematic with div2 and out_buffer
* on osc) read:
*
*   wire_scale  band 0 fine 0, ss  band 63 fine 96, ff  band step     worst step  overlap
*   1           8.54 GHz           4.85 GHz             35.6 to 35.9  0.88 LSB    62%
*   2           7.91 GHz           4.85 GHz             44.1 to 44.2  1.08 LSB    53%
*
* The band step is each corner's mean in fine LSB over tt, ss and ff, and the worst step is the
* largest distance of one step from its corner's mean. A bare ring of these inverters runs at
* 0.65 of its tt frequency at ss and 1.56 at ff ('python -m sitad.dco --bare',
* doc/runs/dco_bare_ring.txt), and the crossings lie inside the ends above
* (doc/runs/dco_crossings.txt). The fixed capacitor sets band 0, and the coarse unit the span.
*
* Banks
* Each coarse cell is the coarse unit repeated 1, 2, 4 or 8 times, every copy with its own inner
* net and wire load, so that every carry moves the frequency by one unit step whatever the wire
* loads. The fixed 0.15 fF on a fine unit's inner net is comparable with the unit, so doubling
* the wire loads shrinks the fine LSB and the band step grows from 36 to 44 fine LSB. The fine
* unit is sized to hold it under 48, half the bank.
*
* Switch width
* On fast edges a switch loses part of its cell's step in proportion to the cell's on-state
* time constant (switch resistance times capacitor and inner parasitics). Both units carry
* about 0.2 fF of capacitor and inner parasitics a fin, so they share one time constant and the
* band step in fine LSB stays flat from band 0 to band 63. The fine unit has three fins because
* with one, doubling the wire loads raised its time constant by a quarter, and the band step at
* ff fell by 3 fine LSB from band 0 to band 62.
*
* Off-state bias
* Two resistors on each unit, one across its capacitor and one from the inner net to vss, hold
* the inner net while its switch is off. Left floating, the inner net leaked after every code
* change towards a level where the ring's swing took it below vss and turned the switch on in
* reverse each cycle, and the ring slowed by 0.15% over 20 ns at ss. The resistors divide in the
* ratio of the capacitors (top times Cunit equals bottom times the inner parasitics, as in a
* compensated probe), so the DC level is the one that the capacitors give the inner net: a 0 V
* start, the block runs' condition, is already the settled state, and the swing runs from vss to
* 0.6 (fine) or 0.85 (coarse) of the supply. Resistors cost no device evaluation, where a bias device on each of
* the 477 inner nets would add half the DCO's devices. The values trade these effects (tt):
*
*   effect                            coarse unit, 300k/1.8meg   fine unit, 1meg/1.8meg
*   top resistor against Cunit        109 times its reactance    15 times
*   relaxation after turn-off         about 2.7 ns               about 0.4 ns
*   current, switch on or off         vdd/2R, 1.2 or 0.17 uA     0.35 or 0.13 uA
*   level lost to leakage at ss       about 15 mV                about 2 mV
*
* At 105 C the coarse unit's 52 fins leak about 1 nA each, which pulls the inner net below its
* divided level and shortens the off unit's settling to a slower ring; this ring read 0.03% slower
* after 8 ns than in its first 2 ns at ss, against 0.002% at tt. Smaller coarse resistors would
* cut that, at more current. The bias adds thermal noise far below the ring devices' (the DCO
* bench's bias lines, an estimate). The fine unit's top resistor stands only 5 times above its
* capacitor's reactance at the slowest codes near 2 GHz, so it raises the off capacitance there
* and the band step in fine LSB rises across the bands, from 34.7 at band 0 to 36.3 at band 63
* at ss (band record of 2026-12-22, wire_scale 1), where it was flat at 34.1 with the inner
* nets floating.
* A larger fine resistor would flatten it but stretch the fine unit's relaxation past a tenth
* of a reference cycle. The logic measures the band step at its own band and scales its gains
* by it, so the rise shows only as the worst step in the table above.

* Coarse LSB unit
.subckt dco_unit node ctl vss
Cunit node inner {8.9f*cscale} $ one band step with the unit's own inner parasitics
Nsw inner ctl vss vss nmos_lvt l=20n nfin=52 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(52),1)} asej=4.7736e-14 adej=4.7736e-14 psej=1.472e-06 pdej=1.472e-06 $ 52 fins give the fine unit's time constant
Cinner inner vss {cwire*cscale*wire_scale} $ wire load
Rtop node inner {300k*rscale} $ with Rbottom, holds the inner net while off (see Off-state bias)
Rbottom inner vss {1.8meg*rscale} $ 6 times Rtop, as Cunit is 6 times the inner parasitics
.ends

* Binary and thermometer coarse cells, built from the unit
.subckt dco_lb0 node ctl vss
Xu1 node ctl vss dco_unit
.ends

.subckt dco_lb1 node ctl vss
Xu1 node ctl vss dco_unit
Xu2 node ctl vss dco_unit
.ends

.subckt dco_lb2 node ctl vss
Xu1 node ctl vss dco_unit
Xu2 node ctl vss dco_unit
Xu3 node ctl vss dco_unit
Xu4 node ctl vss dco_unit
.ends

.subckt dco_mt node ctl vss
Xu1 node ctl vss dco_unit
Xu2 node ctl vss dco_unit
Xu3 node ctl vss dco_unit
Xu4 node ctl vss dco_unit
Xu5 node ctl vss dco_unit
Xu6 node ctl vss dco_unit
Xu7 node ctl vss dco_unit
Xu8 node ctl vss dco_unit
.ends

* Fine unit
.subckt dco_fine node ctl vss
Cunit node inner {376a*cscale} $ a 36th of a band step, a 44th with the wire loads doubled
Nsw inner ctl vss vss nmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(3),1)} asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07 $ three fins keep the step lost on fast edges small
Cinner inner vss {cwire*cscale*wire_scale} $ wire load
Rtop node inner {1meg*rscale} $ with Rbottom, holds the inner net while off (see Off-state bias)
Rbottom inner vss {1.8meg*rscale} $ 1.8 times Rtop, as Cunit is 1.8 times the inner parasitics
.ends

* Ring stage with its banks
.subckt dco_stage vdd vss in out mt1 mt2 mt3 mt4 mt5 mt6 mt7 lb0 lb1 lb2 f1 f2 f3 f4 f5 f6 f7
+ f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30
+ f31 f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47 f48 f49 f50 f51 f52 f53
+ f54 f55 f56 f57 f58 f59 f60 f61 f62 f63 f64 f65 f66 f67 f68 f69 f70 f71 f72 f73 f74 f75 f76
+ f77 f78 f79 f80 f81 f82 f83 f84 f85 f86 f87 f88 f89 f90 f91 f92 f93 f94 f95 f96
Nn out in vss vss nmos_lvt l=40n nfin=256 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(256),1)} asej=2.35008e-13 adej=2.35008e-13 psej=6.98e-06 pdej=6.98e-06 $ twice minimum length for flicker noise, 256 fins for the noise (see Ring size)
Np out in vdd vdd pmos_lvt l=40n nfin=256 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(256),1)} asej=2.35008e-13 adej=2.35008e-13 psej=6.98e-06 pdej=6.98e-06 $ same fins as the nmos, duty cycle near 50%
Cfixed out vss {13f*cscale} $ sets band 0 at fine 0 near 12.4 GHz at tt

* Coarse bank
Xmt1 out mt1 vss dco_mt
Xmt2 out mt2 vss dco_mt
Xmt3 out mt3 vss dco_mt
Xmt4 out mt4 vss dco_mt
Xmt5 out mt5 vss dco_mt
Xmt6 out mt6 vss dco_mt
Xmt7 out mt7 vss dco_mt
Xlb0 out lb0 vss dco_lb0
Xlb1 out lb1 vss dco_lb1
Xlb2 out lb2 vss dco_lb2

* Fine bank
Xf1 out f1 vss dco_fine
Xf2 out f2 vss dco_fine
Xf3 out f3 vss dco_fine
Xf4 out f4 vss dco_fine
Xf5 out f5 vss dco_fine
Xf6 out f6 vss dco_fine
Xf7 out f7 vss dco_fine
Xf8 out f8 vss dco_fine
Xf9 out f9 vss dco_fine
Xf10 out f10 vss dco_fine
Xf11 out f11 vss dco_fine
Xf12 out f12 vss dco_fine
Xf13 out f13 vss dco_fine
Xf14 out f14 vss dco_fine
Xf15 out f15 vss dco_fine
Xf16 out f16 vss dco_fine
Xf17 out f17 vss dco_fine
Xf18 out f18 vss dco_fine
Xf19 out f19 vss dco_fine
Xf20 out f20 vss dco_fine
Xf21 out f21 vss dco_fine
Xf22 out f22 vss dco_fine
Xf23 out f23 vss dco_fine
Xf24 out f24 vss dco_fine
Xf25 out f25 vss dco_fine
Xf26 out f26 vss dco_fine
Xf27 out f27 vss dco_fine
Xf28 out f28 vss dco_fine
Xf29 out f29 vss dco_fine
Xf30 out f30 vss dco_fine
Xf31 out f31 vss dco_fine
Xf32 out f32 vss dco_fine
Xf33 out f33 vss dco_fine
Xf34 out f34 vss dco_fine
Xf35 out f35 vss dco_fine
Xf36 out f36 vss dco_fine
Xf37 out f37 vss dco_fine
Xf38 out f38 vss dco_fine
Xf39 out f39 vss dco_fine
Xf40 out f40 vss dco_fine
Xf41 out f41 vss dco_fine
Xf42 out f42 vss dco_fine
Xf43 out f43 vss dco_fine
Xf44 out f44 vss dco_fine
Xf45 out f45 vss dco_fine
Xf46 out f46 vss dco_fine
Xf47 out f47 vss dco_fine
Xf48 out f48 vss dco_fine
Xf49 out f49 vss dco_fine
Xf50 out f50 vss dco_fine
Xf51 out f51 vss dco_fine
Xf52 out f52 vss dco_fine
Xf53 out f53 vss dco_fine
Xf54 out f54 vss dco_fine
Xf55 out f55 vss dco_fine
Xf56 out f56 vss dco_fine
Xf57 out f57 vss dco_fine
Xf58 out f58 vss dco_fine
Xf59 out f59 vss dco_fine
Xf60 out f60 vss dco_fine
Xf61 out f61 vss dco_fine
Xf62 out f62 vss dco_fine
Xf63 out f63 vss dco_fine
Xf64 out f64 vss dco_fine
Xf65 out f65 vss dco_fine
Xf66 out f66 vss dco_fine
Xf67 out f67 vss dco_fine
Xf68 out f68 vss dco_fine
Xf69 out f69 vss dco_fine
Xf70 out f70 vss dco_fine
Xf71 out f71 vss dco_fine
Xf72 out f72 vss dco_fine
Xf73 out f73 vss dco_fine
Xf74 out f74 vss dco_fine
Xf75 out f75 vss dco_fine
Xf76 out f76 vss dco_fine
Xf77 out f77 vss dco_fine
Xf78 out f78 vss dco_fine
Xf79 out f79 vss dco_fine
Xf80 out f80 vss dco_fine
Xf81 out f81 vss dco_fine
Xf82 out f82 vss dco_fine
Xf83 out f83 vss dco_fine
Xf84 out f84 vss dco_fine
Xf85 out f85 vss dco_fine
Xf86 out f86 vss dco_fine
Xf87 out f87 vss dco_fine
Xf88 out f88 vss dco_fine
Xf89 out f89 vss dco_fine
Xf90 out f90 vss dco_fine
Xf91 out f91 vss dco_fine
Xf92 out f92 vss dco_fine
Xf93 out f93 vss dco_fine
Xf94 out f94 vss dco_fine
Xf95 out f95 vss dco_fine
Xf96 out f96 vss dco_fine
.ends

* Oscillator
.subckt dco vdd vss mt1 mt2 mt3 mt4 mt5 mt6 mt7 lb0 lb1 lb2 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11
+ f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31 f32 f33 f34
+ f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47 f48 f49 f50 f51 f52 f53 f54 f55 f56 f57
+ f58 f59 f60 f61 f62 f63 f64 f65 f66 f67 f68 f69 f70 f71 f72 f73 f74 f75 f76 f77 f78 f79 f80
+ f81 f82 f83 f84 f85 f86 f87 f88 f89 f90 f91 f92 f93 f94 f95 f96 osc
Xstage1 vdd vss ring3 ring1 mt1 mt2 mt3 mt4 mt5 mt6 mt7 lb0 lb1 lb2 f1 f2 f3 f4 f5 f6 f7 f8 f9
+ f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31 f32
+ f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47 f48 f49 f50 f51 f52 f53 f54 f55
+ f56 f57 f58 f59 f60 f61 f62 f63 f64 f65 f66 f67 f68 f69 f70 f71 f72 f73 f74 f75 f76 f77 f78
+ f79 f80 f81 f82 f83 f84 f85 f86 f87 f88 f89 f90 f91 f92 f93 f94 f95 f96 dco_stage
Xstage2 vdd vss ring1 ring2 mt1 mt2 mt3 mt4 mt5 mt6 mt7 lb0 lb1 lb2 f1 f2 f3 f4 f5 f6 f7 f8 f9
+ f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31 f32
+ f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47 f48 f49 f50 f51 f52 f53 f54 f55
+ f56 f57 f58 f59 f60 f61 f62 f63 f64 f65 f66 f67 f68 f69 f70 f71 f72 f73 f74 f75 f76 f77 f78
+ f79 f80 f81 f82 f83 f84 f85 f86 f87 f88 f89 f90 f91 f92 f93 f94 f95 f96 dco_stage
Xstage3 vdd vss ring2 ring3 mt1 mt2 mt3 mt4 mt5 mt6 mt7 lb0 lb1 lb2 f1 f2 f3 f4 f5 f6 f7 f8 f9
+ f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31 f32
+ f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47 f48 f49 f50 f51 f52 f53 f54 f55
+ f56 f57 f58 f59 f60 f61 f62 f63 f64 f65 f66 f67 f68 f69 f70 f71 f72 f73 f74 f75 f76 f77 f78
+ f79 f80 f81 f82 f83 f84 f85 f86 f87 f88 f89 f90 f91 f92 f93 f94 f95 f96 dco_stage

* Ring wire loads
Cring1 ring1 vss {cwire*cscale*wire_scale}
Cring2 ring2 vss {cwire*cscale*wire_scale}
Cring3 ring3 vss {cwire*cscale*wire_scale}

* Control line wire loads, one for each line's run to the three stages
Cwmt1 mt1 vss {cwire*cscale*wire_scale}
Cwmt2 mt2 vss {cwire*cscale*wire_scale}
Cwmt3 mt3 vss {cwire*cscale*wire_scale}
Cwmt4 mt4 vss {cwire*cscale*wire_scale}
Cwmt5 mt5 vss {cwire*cscale*wire_scale}
Cwmt6 mt6 vss {cwire*cscale*wire_scale}
Cwmt7 mt7 vss {cwire*cscale*wire_scale}
Cwlb0 lb0 vss {cwire*cscale*wire_scale}
Cwlb1 lb1 vss {cwire*cscale*wire_scale}
Cwlb2 lb2 vss {cwire*cscale*wire_scale}
Cwf1 f1 vss {cwire*cscale*wire_scale}
Cwf2 f2 vss {cwire*cscale*wire_scale}
Cwf3 f3 vss {cwire*cscale*wire_scale}
Cwf4 f4 vss {cwire*cscale*wire_scale}
Cwf5 f5 vss {cwire*cscale*wire_scale}
Cwf6 f6 vss {cwire*cscale*wire_scale}
Cwf7 f7 vss {cwire*cscale*wire_scale}
Cwf8 f8 vss {cwire*cscale*wire_scale}
Cwf9 f9 vss {cwire*cscale*wire_scale}
Cwf10 f10 vss {cwire*cscale*wire_scale}
Cwf11 f11 vss {cwire*cscale*wire_scale}
Cwf12 f12 vss {cwire*cscale*wire_scale}
Cwf13 f13 vss {cwire*cscale*wire_scale}
Cwf14 f14 vss {cwire*cscale*wire_scale}
Cwf15 f15 vss {cwire*cscale*wire_scale}
Cwf16 f16 vss {cwire*cscale*wire_scale}
Cwf17 f17 vss {cwire*cscale*wire_scale}
Cwf18 f18 vss {cwire*cscale*wire_scale}
Cwf19 f19 vss {cwire*cscale*wire_scale}
Cwf20 f20 vss {cwire*cscale*wire_scale}
Cwf21 f21 vss {cwire*cscale*wire_scale}
Cwf22 f22 vss {cwire*cscale*wire_scale}
Cwf23 f23 vss {cwire*cscale*wire_scale}
Cwf24 f24 vss {cwire*cscale*wire_scale}
Cwf25 f25 vss {cwire*cscale*wire_scale}
Cwf26 f26 vss {cwire*cscale*wire_scale}
Cwf27 f27 vss {cwire*cscale*wire_scale}
Cwf28 f28 vss {cwire*cscale*wire_scale}
Cwf29 f29 vss {cwire*cscale*wire_scale}
Cwf30 f30 vss {cwire*cscale*wire_scale}
Cwf31 f31 vss {cwire*cscale*wire_scale}
Cwf32 f32 vss {cwire*cscale*wire_scale}
Cwf33 f33 vss {cwire*cscale*wire_scale}
Cwf34 f34 vss {cwire*cscale*wire_scale}
Cwf35 f35 vss {cwire*cscale*wire_scale}
Cwf36 f36 vss {cwire*cscale*wire_scale}
Cwf37 f37 vss {cwire*cscale*wire_scale}
Cwf38 f38 vss {cwire*cscale*wire_scale}
Cwf39 f39 vss {cwire*cscale*wire_scale}
Cwf40 f40 vss {cwire*cscale*wire_scale}
Cwf41 f41 vss {cwire*cscale*wire_scale}
Cwf42 f42 vss {cwire*cscale*wire_scale}
Cwf43 f43 vss {cwire*cscale*wire_scale}
Cwf44 f44 vss {cwire*cscale*wire_scale}
Cwf45 f45 vss {cwire*cscale*wire_scale}
Cwf46 f46 vss {cwire*cscale*wire_scale}
Cwf47 f47 vss {cwire*cscale*wire_scale}
Cwf48 f48 vss {cwire*cscale*wire_scale}
Cwf49 f49 vss {cwire*cscale*wire_scale}
Cwf50 f50 vss {cwire*cscale*wire_scale}
Cwf51 f51 vss {cwire*cscale*wire_scale}
Cwf52 f52 vss {cwire*cscale*wire_scale}
Cwf53 f53 vss {cwire*cscale*wire_scale}
Cwf54 f54 vss {cwire*cscale*wire_scale}
Cwf55 f55 vss {cwire*cscale*wire_scale}
Cwf56 f56 vss {cwire*cscale*wire_scale}
Cwf57 f57 vss {cwire*cscale*wire_scale}
Cwf58 f58 vss {cwire*cscale*wire_scale}
Cwf59 f59 vss {cwire*cscale*wire_scale}
Cwf60 f60 vss {cwire*cscale*wire_scale}
Cwf61 f61 vss {cwire*cscale*wire_scale}
Cwf62 f62 vss {cwire*cscale*wire_scale}
Cwf63 f63 vss {cwire*cscale*wire_scale}
Cwf64 f64 vss {cwire*cscale*wire_scale}
Cwf65 f65 vss {cwire*cscale*wire_scale}
Cwf66 f66 vss {cwire*cscale*wire_scale}
Cwf67 f67 vss {cwire*cscale*wire_scale}
Cwf68 f68 vss {cwire*cscale*wire_scale}
Cwf69 f69 vss {cwire*cscale*wire_scale}
Cwf70 f70 vss {cwire*cscale*wire_scale}
Cwf71 f71 vss {cwire*cscale*wire_scale}
Cwf72 f72 vss {cwire*cscale*wire_scale}
Cwf73 f73 vss {cwire*cscale*wire_scale}
Cwf74 f74 vss {cwire*cscale*wire_scale}
Cwf75 f75 vss {cwire*cscale*wire_scale}
Cwf76 f76 vss {cwire*cscale*wire_scale}
Cwf77 f77 vss {cwire*cscale*wire_scale}
Cwf78 f78 vss {cwire*cscale*wire_scale}
Cwf79 f79 vss {cwire*cscale*wire_scale}
Cwf80 f80 vss {cwire*cscale*wire_scale}
Cwf81 f81 vss {cwire*cscale*wire_scale}
Cwf82 f82 vss {cwire*cscale*wire_scale}
Cwf83 f83 vss {cwire*cscale*wire_scale}
Cwf84 f84 vss {cwire*cscale*wire_scale}
Cwf85 f85 vss {cwire*cscale*wire_scale}
Cwf86 f86 vss {cwire*cscale*wire_scale}
Cwf87 f87 vss {cwire*cscale*wire_scale}
Cwf88 f88 vss {cwire*cscale*wire_scale}
Cwf89 f89 vss {cwire*cscale*wire_scale}
Cwf90 f90 vss {cwire*cscale*wire_scale}
Cwf91 f91 vss {cwire*cscale*wire_scale}
Cwf92 f92 vss {cwire*cscale*wire_scale}
Cwf93 f93 vss {cwire*cscale*wire_scale}
Cwf94 f94 vss {cwire*cscale*wire_scale}
Cwf95 f95 vss {cwire*cscale*wire_scale}
Cwf96 f96 vss {cwire*cscale*wire_scale}

* Output buffer
Nbn osc ring3 vss vss nmos_lvt l=20n nfin=6 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(6),1)} asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07 $ drives the div2 and out_buffer inputs with 5 ps edges
Nbp osc ring3 vdd vdd pmos_lvt l=20n nfin=6 delvtrand={mismatch*agauss(0,sigma_vt/sqrt(6),1)} asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07 $ matches the nmos
.ends
