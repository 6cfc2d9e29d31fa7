* rnet: the two 2 Mohm filter resistors
.subckt rnet vcm p x2 q vss
.param segment_length=67.825

* four equal segments per resistor, alternating r1 and r2 for an interleaved layout
* the simulated length carries xhigh_tcf because ngspice drops the body's temperature coefficient
* ngspice also gives the body no thermal noise, so the noise testbench adds it
xr1a p    r1_1 vss sky130_fd_pr__res_xhigh_po w=0.35 l={segment_length*xhigh_tcf}
xr2a x2   r2_1 vss sky130_fd_pr__res_xhigh_po w=0.35 l={segment_length*xhigh_tcf}
xr1b r1_1 r1_2 vss sky130_fd_pr__res_xhigh_po w=0.35 l={segment_length*xhigh_tcf}
xr2b r2_1 r2_2 vss sky130_fd_pr__res_xhigh_po w=0.35 l={segment_length*xhigh_tcf}
xr1c r1_2 r1_3 vss sky130_fd_pr__res_xhigh_po w=0.35 l={segment_length*xhigh_tcf}
xr2c r2_2 r2_3 vss sky130_fd_pr__res_xhigh_po w=0.35 l={segment_length*xhigh_tcf}
xr1d r1_3 vcm  vss sky130_fd_pr__res_xhigh_po w=0.35 l={segment_length*xhigh_tcf}
xr2d r2_3 q    vss sky130_fd_pr__res_xhigh_po w=0.35 l={segment_length*xhigh_tcf}

* estimated wire load
xwp  p  vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xwx2 x2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xwq  q  vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends rnet
