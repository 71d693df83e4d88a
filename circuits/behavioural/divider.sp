* Behavioural divider chain
.subckt divider_behav vdd vss osc clk_ref m0 m1 m2 m3 ck2 tc cq0 cq1 cq2 cq3 ctg
+ params: ck2_rise=25p ck2_fall=25p ck2_rise_edge=20p ck2_fall_edge=20p
+ ck2_rise_u1=0.1 ck2_rise_u2=0.2 ck2_rise_u3=0.3 ck2_rise_u4=0.4 ck2_rise_u5=0.5
+ ck2_rise_u6=0.6 ck2_rise_u7=0.7 ck2_rise_u8=0.8 ck2_rise_u9=0.9
+ ck2_fall_u1=0.1 ck2_fall_u2=0.2 ck2_fall_u3=0.3 ck2_fall_u4=0.4 ck2_fall_u5=0.5
+ ck2_fall_u6=0.6 ck2_fall_u7=0.7 ck2_fall_u8=0.8 ck2_fall_u9=0.9
+ tc_rise=40p tc_fall=40p tc_rise_edge=15p tc_fall_edge=15p count=30p ckr=60p capture=25p
+ capture_edge=15p state=13 ck2_start=0 tg_start=0 cref=0

* osc is the behavioural DCO's event-driven output. Every delay below runs from the osc event
* or from a mid-rail crossing, as the divider bench measures it. Each output ramp starts
* early by the time it takes to reach mid-rail, so that it crosses mid-rail on time.
* Internal nets are model quantities, not wires, so they carry no wire load.

* Time ck2 on its shaped ramp
.param ck2_rise_lead={ck2_rise_edge*ck2_rise_u5}
.param ck2_fall_lead={ck2_fall_edge*(1 - ck2_fall_u5)}

* Load clk_ref like the ckr flop
Cref clk_ref vss {cref} $ measured input capacitance of the ckr flop

* Read clk_ref and M at mid-rail
Aref [clk_ref m0 m1 m2 m3] [refd md0 md1 md2 md3] divider_mid
.model divider_mid adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

* Divide osc by two
Aone one divider_one
.model divider_one d_pullup(load=0)
Ack2 one osc NULL NULL ck2d NULL divider_ck2
.model divider_ck2 d_tff(clk_delay=1p rise_delay={ck2_rise - ck2_rise_lead - 1p}
+ fall_delay={ck2_fall - ck2_fall_lead - 1p} ic={ck2_start} t_load=0 clk_load=0)
Ack2b ck2d ck2b divider_inv

* Decode the terminal state, the state before it and the decrement
Ain0 s0 ns0 divider_inv
Ain1 s1 ns1 divider_inv
Ain2 s2 ns2 divider_inv
Ain3 s3 ns3 divider_inv
Aterm [ns3 ns2 ns1 s0] term divider_and
Aint term nterm divider_inv
Anext [ns3 ns2 s1 ns0] next divider_and
Az2 [ns0 ns1] z2 divider_and
Az3 [ns0 ns1 ns2] z3 divider_and
Ad1 [s1 ns0] dec1 divider_xor
Ad2 [s2 z2] dec2 divider_xor
Ad3 [s3 z3] dec3 divider_xor

* Reload M after state 1
Al0 [term md0] l0 divider_and
Al1 [term md1] l1 divider_and
Al2 [term md2] l2 divider_and
Al3 [term md3] l3 divider_and
Ak0 [nterm ns0] k0 divider_and
Ak1 [nterm dec1] k1 divider_and
Ak2 [nterm dec2] k2 divider_and
Ak3 [nterm dec3] k3 divider_and
An0 [l0 k0] n0 divider_or
An1 [l1 k1] n1 divider_or
An2 [l2 k2] n2 divider_or
An3 [l3 k3] n3 divider_or
.model divider_inv d_inverter(rise_delay=1p fall_delay=1p input_load=0)
.model divider_and d_and(rise_delay=1p fall_delay=1p input_load=0)
.model divider_or d_or(rise_delay=1p fall_delay=1p input_load=0)
.model divider_xor d_xor(rise_delay=1p fall_delay=1p input_load=0)

* Count down on ck2
As0 n0 ck2d NULL NULL s0 NULL divider_s0
As1 n1 ck2d NULL NULL s1 NULL divider_s1
As2 n2 ck2d NULL NULL s2 NULL divider_s2
As3 n3 ck2d NULL NULL s3 NULL divider_s3
.model divider_s0 d_dff(clk_delay=1p rise_delay={ck2_rise_lead + count - 1p}
+ fall_delay={ck2_rise_lead + count - 1p} ic={floor(state) - 2*floor(state/2)}
+ data_load=0 clk_load=0)
.model divider_s1 d_dff(clk_delay=1p rise_delay={ck2_rise_lead + count - 1p}
+ fall_delay={ck2_rise_lead + count - 1p} ic={floor(state/2) - 2*floor(state/4)}
+ data_load=0 clk_load=0)
.model divider_s2 d_dff(clk_delay=1p rise_delay={ck2_rise_lead + count - 1p}
+ fall_delay={ck2_rise_lead + count - 1p} ic={floor(state/4) - 2*floor(state/8)}
+ data_load=0 clk_load=0)
.model divider_s3 d_dff(clk_delay=1p rise_delay={ck2_rise_lead + count - 1p}
+ fall_delay={ck2_rise_lead + count - 1p} ic={floor(state/8) - 2*floor(state/16)}
+ data_load=0 clk_load=0)

* Toggle tg at the reload
Atg term ck2d NULL NULL tgd NULL divider_tg
.model divider_tg d_tff(clk_delay=1p rise_delay={ck2_rise_lead + count - 1p}
+ fall_delay={ck2_rise_lead + count - 1p} ic={tg_start} t_load=0 clk_load=0)

* Time tc apart from the state
* tc rises on the edge that leaves state 2 and falls on the reload, each with its own delay.
Atc next ck2d NULL NULL tcd NULL divider_tc
.model divider_tc d_dff(clk_delay=1p rise_delay={ck2_rise_lead + tc_rise - tc_rise_edge/2 - 1p}
+ fall_delay={ck2_rise_lead + tc_fall - tc_fall_edge/2 - 1p} ic={floor(state) == 1}
+ data_load=0 clk_load=0)

* Retime clk_ref on the falling edge of ck2
Ackr refd ck2b NULL NULL ckrd NULL divider_ckr
.model divider_ckr d_dff(clk_delay=1p rise_delay={ckr - ck2_fall + ck2_fall_lead - 2p}
+ fall_delay={ckr - ck2_fall + ck2_fall_lead - 2p} ic=0 data_load=0 clk_load=0)

* Capture the state and tg on ckr
Acq0 s0 ckrd NULL NULL c0 NULL divider_capture
Acq1 s1 ckrd NULL NULL c1 NULL divider_capture
Acq2 s2 ckrd NULL NULL c2 NULL divider_capture
Acq3 s3 ckrd NULL NULL c3 NULL divider_capture
Actg tgd ckrd NULL NULL ct NULL divider_capture
.model divider_capture d_dff(clk_delay=1p rise_delay={capture - capture_edge/2 - 1p}
+ fall_delay={capture - capture_edge/2 - 1p} ic=0 data_load=0 clk_load=0)

* Shape ck2 as the transistor div2 drives it
* A ramp from 0 to 1 V runs through the measured edge, level against the ramp, so the flop
* that makes the divided edge sees the slow approach to the rail as well as the mid-rail
* time. A step picks the rising or the falling shape; both meet at the ramp's ends, so the
* step's own 1 ps edge, the shortest a bridge keeps, moves the foot of an edge by a few mV.
Ack2a [ck2d] [ck2u] divider_ck2_ramp
.model divider_ck2_ramp dac_bridge(out_low=0 out_high=1 t_rise={ck2_rise_edge}
+ t_fall={ck2_fall_edge} input_load=0)
Ack2s [ck2d] [ck2s] divider_ck2_step
.model divider_ck2_step dac_bridge(out_low=0 out_high=1 t_rise=1p t_fall=1p input_load=0)
Bck2 ck2 vss V = vdd*(v(ck2s) > 0.5
+ ? pwl(v(ck2u), 0, 0, {ck2_rise_u1}, 0.05, {ck2_rise_u2}, 0.1, {ck2_rise_u3}, 0.2,
+ {ck2_rise_u4}, 0.3, {ck2_rise_u5}, 0.5, {ck2_rise_u6}, 0.7, {ck2_rise_u7}, 0.8,
+ {ck2_rise_u8}, 0.9, {ck2_rise_u9}, 0.95, 1, 1)
+ : pwl(v(ck2u), 0, 0, {ck2_fall_u1}, 0.05, {ck2_fall_u2}, 0.1, {ck2_fall_u3}, 0.2,
+ {ck2_fall_u4}, 0.3, {ck2_fall_u5}, 0.5, {ck2_fall_u6}, 0.7, {ck2_fall_u7}, 0.8,
+ {ck2_fall_u8}, 0.9, {ck2_fall_u9}, 0.95, 1, 1))

* Ramp the other outputs between the rails
Atca [tcd] [tc] divider_tc_ramp
.model divider_tc_ramp dac_bridge(out_low=0 out_high={vdd} t_rise={tc_rise_edge}
+ t_fall={tc_fall_edge} input_load=0)
Aout [c0 c1 c2 c3 ct] [cq0 cq1 cq2 cq3 ctg] divider_capture_ramp
.model divider_capture_ramp dac_bridge(out_low=0 out_high={vdd} t_rise={capture_edge}
+ t_fall={capture_edge} input_load=0)
.ends
