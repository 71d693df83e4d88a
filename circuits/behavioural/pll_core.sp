* Settling core
.subckt pll_core_settling vdd_dco vdd_div vdd_tdc vdd_buf vss ref_pad clk_ref
+ mt1 mt2 mt3 mt4 mt5 mt6 mt7 lb0 lb1 lb2
+ f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16
+ f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31 f32
+ f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47 f48
+ f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62 f63 f64
+ f65 f66 f67 f68 f69 f70 f71 f72 f73 f74 f75 f76 f77 f78 f79 f80
+ f81 f82 f83 f84 f85 f86 f87 f88 f89 f90 f91 f92 f93 f94 f95 f96
+ m0 m1 m2 m3
+ tq0 tq1 tq2 tq3 tq4 tq5 tq6 tq7 tq8 tq9 tq10 tq11 tq12 tq13 tq14 tq15
+ cq0 cq1 cq2 cq3 ctg
+ params: dco_t0=153.8p dco_tb=2.8p dco_tx=0.074p dco_txx=0 dco_tbx=0 dco_b0=32 dco_x0=48
+ dco_band=32 dco_fine=48 dco_start=100p
+ divider_ck2_rise=25p divider_ck2_fall=25p divider_ck2_rise_edge=20p divider_ck2_fall_edge=20p
+ divider_ck2_rise_u1=0.1 divider_ck2_rise_u2=0.2 divider_ck2_rise_u3=0.3 divider_ck2_rise_u4=0.4
+ divider_ck2_rise_u5=0.5 divider_ck2_rise_u6=0.6 divider_ck2_rise_u7=0.7 divider_ck2_rise_u8=0.8
+ divider_ck2_rise_u9=0.9 divider_ck2_fall_u1=0.1 divider_ck2_fall_u2=0.2 divider_ck2_fall_u3=0.3
+ divider_ck2_fall_u4=0.4 divider_ck2_fall_u5=0.5 divider_ck2_fall_u6=0.6 divider_ck2_fall_u7=0.7
+ divider_ck2_fall_u8=0.8 divider_ck2_fall_u9=0.9
+ divider_tc_rise=40p divider_tc_fall=40p divider_tc_rise_edge=15p divider_tc_fall_edge=15p
+ divider_count=30p divider_ckr=60p divider_capture=25p divider_capture_edge=15p
+ divider_state=13 divider_ck2_start=0 divider_tg_start=0 divider_cref=0

* Only the oscillator and the dividers are behavioural here: the DCO, div2, divcount and the
* ckr and capture flops that read the counter. The reference buffer, the flop that makes the
* divided edge and the TDC are the transistor blocks, so the TDC sees its real start and stop.
* The output buffer drives only clk_out, which no settling figure reads, so it is left out.
* Its load on osc is in the DCO fit, whose sweep runs the DCO with div2 and the output buffer.

* Square the reference
xrefbuf vdd_buf vss ref_pad clk_ref ref_buffer

* Run the oscillator
Xdco vdd_dco vss mt1 mt2 mt3 mt4 mt5 mt6 mt7 lb0 lb1 lb2
+ f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16
+ f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31 f32
+ f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47 f48
+ f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62 f63 f64
+ f65 f66 f67 f68 f69 f70 f71 f72 f73 f74 f75 f76 f77 f78 f79 f80
+ f81 f82 f83 f84 f85 f86 f87 f88 f89 f90 f91 f92 f93 f94 f95 f96
+ osc dco_behav
+ t0={dco_t0} tb={dco_tb} tx={dco_tx} txx={dco_txx} tbx={dco_tbx} b0={dco_b0} x0={dco_x0}
+ band={dco_band} fine={dco_fine} start={dco_start}

* Divide, count and capture
Xdivider vdd_div vss osc clk_ref m0 m1 m2 m3 ck2 tc cq0 cq1 cq2 cq3 ctg divider_behav
+ ck2_rise={divider_ck2_rise} ck2_fall={divider_ck2_fall} ck2_rise_edge={divider_ck2_rise_edge}
+ ck2_fall_edge={divider_ck2_fall_edge}
+ ck2_rise_u1={divider_ck2_rise_u1} ck2_rise_u2={divider_ck2_rise_u2} ck2_rise_u3={divider_ck2_rise_u3}
+ ck2_rise_u4={divider_ck2_rise_u4} ck2_rise_u5={divider_ck2_rise_u5} ck2_rise_u6={divider_ck2_rise_u6}
+ ck2_rise_u7={divider_ck2_rise_u7} ck2_rise_u8={divider_ck2_rise_u8} ck2_rise_u9={divider_ck2_rise_u9}
+ ck2_fall_u1={divider_ck2_fall_u1} ck2_fall_u2={divider_ck2_fall_u2} ck2_fall_u3={divider_ck2_fall_u3}
+ ck2_fall_u4={divider_ck2_fall_u4} ck2_fall_u5={divider_ck2_fall_u5} ck2_fall_u6={divider_ck2_fall_u6}
+ ck2_fall_u7={divider_ck2_fall_u7} ck2_fall_u8={divider_ck2_fall_u8} ck2_fall_u9={divider_ck2_fall_u9}
+ tc_rise={divider_tc_rise} tc_fall={divider_tc_fall}
+ tc_rise_edge={divider_tc_rise_edge} tc_fall_edge={divider_tc_fall_edge} count={divider_count}
+ ckr={divider_ckr} capture={divider_capture} capture_edge={divider_capture_edge}
+ state={divider_state} ck2_start={divider_ck2_start} tg_start={divider_tg_start}
+ cref={divider_cref}

* Retime the terminal state into the divided edge
xrediv vdd_div vss tc ck2 div retime_ff

* Compare the reference and divided edges
xtdc vdd_tdc vss clk_ref div
+ tq0 tq1 tq2 tq3 tq4 tq5 tq6 tq7 tq8 tq9 tq10 tq11 tq12 tq13 tq14 tq15
+ tdc

* Load the core's own nets
Cwck2 ck2 vss {cwire*cscale*wire_scale}
Cwtc tc vss {cwire*cscale*wire_scale}
Cwdiv div vss {cwire*cscale*wire_scale}

* Load the nets that run from the blocks to the logic
Cwclkref clk_ref vss {cwire*cscale*wire_scale}
Cwtq0 tq0 vss {cwire*cscale*wire_scale}
Cwtq1 tq1 vss {cwire*cscale*wire_scale}
Cwtq2 tq2 vss {cwire*cscale*wire_scale}
Cwtq3 tq3 vss {cwire*cscale*wire_scale}
Cwtq4 tq4 vss {cwire*cscale*wire_scale}
Cwtq5 tq5 vss {cwire*cscale*wire_scale}
Cwtq6 tq6 vss {cwire*cscale*wire_scale}
Cwtq7 tq7 vss {cwire*cscale*wire_scale}
Cwtq8 tq8 vss {cwire*cscale*wire_scale}
Cwtq9 tq9 vss {cwire*cscale*wire_scale}
Cwtq10 tq10 vss {cwire*cscale*wire_scale}
Cwtq11 tq11 vss {cwire*cscale*wire_scale}
Cwtq12 tq12 vss {cwire*cscale*wire_scale}
Cwtq13 tq13 vss {cwire*cscale*wire_scale}
Cwtq14 tq14 vss {cwire*cscale*wire_scale}
Cwtq15 tq15 vss {cwire*cscale*wire_scale}
Cwcq0 cq0 vss {cwire*cscale*wire_scale}
Cwcq1 cq1 vss {cwire*cscale*wire_scale}
Cwcq2 cq2 vss {cwire*cscale*wire_scale}
Cwcq3 cq3 vss {cwire*cscale*wire_scale}
Cwctg ctg vss {cwire*cscale*wire_scale}
.ends pll_core_settling
