* ccii: eight-transistor dtmos current conveyor with its bias legs
* m1 to m8 are the conveyor. The pair's source rail vsn is regulated by a
* replica of one pair device whose gate sits on y, so the pair current follows
* iref and not the common mode. rg and rgf are the two ends of that loop; the
* top cell ties them, the stability bench opens them.
.subckt ccii vdd vss y x xf z vbn vbp rg rgf

* input pair, nmos dtmos in isolated p-wells, abba order
* l = 2 passes more current per square than shorter lvt devices at ss
xm1a b xf vsn xf sky130_fd_pr__nfet_01v8_lvt w=50 l=2 as=14.5 ad=14.5 ps=100.58 pd=100.58
xm2a a y  vsn y  sky130_fd_pr__nfet_01v8_lvt w=50 l=2 as=14.5 ad=14.5 ps=100.58 pd=100.58
xm2b a y  vsn y  sky130_fd_pr__nfet_01v8_lvt w=50 l=2 as=14.5 ad=14.5 ps=100.58 pd=100.58
xm1b b xf vsn xf sky130_fd_pr__nfet_01v8_lvt w=50 l=2 as=14.5 ad=14.5 ps=100.58 pd=100.58

* mirror load, pmos dtmos, diode on the x side so that a rises with x
xm3 b b vdd b sky130_fd_pr__pfet_01v8_lvt w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58
xm4 a b vdd b sky130_fd_pr__pfet_01v8_lvt w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58

* x stage: m5 driven from a, m6 a sink of five strings of four unit devices (62 nA)
* w/l = 36 reaches 100 nA at vsg = 0.33 V at slow, l = 8 for ro near 100 Mohm
xm5 x a vdd a sky130_fd_pr__pfet_01v8_lvt w=288 l=8 as=83.52 ad=83.52 ps=576.58 pd=576.58
xm6a1 x vbn m6a1 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xm6a2 m6a1 vbn m6a2 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xm6a3 m6a2 vbn m6a3 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xm6a4 m6a3 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xm6b1 x vbn m6b1 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xm6b2 m6b1 vbn m6b2 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xm6b3 m6b2 vbn m6b3 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xm6b4 m6b3 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xm6c1 x vbn m6c1 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xm6c2 m6c1 vbn m6c2 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xm6c3 m6c2 vbn m6c3 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xm6c4 m6c3 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xm6d1 x vbn m6d1 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xm6d2 m6d1 vbn m6d2 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xm6d3 m6d2 vbn m6d3 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xm6d4 m6d3 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xm6e1 x vbn m6e1 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xm6e2 m6e1 vbn m6e2 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xm6e3 m6e2 vbn m6e3 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xm6e4 m6e3 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58

* z stage, the same devices as the x stage
xm7 z a vdd a sky130_fd_pr__pfet_01v8_lvt w=288 l=8 as=83.52 ad=83.52 ps=576.58 pd=576.58
xm8a1 z vbn m8a1 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xm8a2 m8a1 vbn m8a2 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xm8a3 m8a2 vbn m8a3 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xm8a4 m8a3 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xm8b1 z vbn m8b1 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xm8b2 m8b1 vbn m8b2 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xm8b3 m8b2 vbn m8b3 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xm8b4 m8b3 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xm8c1 z vbn m8c1 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xm8c2 m8c1 vbn m8c2 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xm8c3 m8c2 vbn m8c3 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xm8c4 m8c3 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xm8d1 z vbn m8d1 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xm8d2 m8d1 vbn m8d2 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xm8d3 m8d2 vbn m8d3 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xm8d4 m8d3 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xm8e1 z vbn m8e1 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xm8e2 m8e1 vbn m8e2 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xm8e3 m8e2 vbn m8e3 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xm8e4 m8e3 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58

* x loop miller compensation with nulling resistor
xcc a cz sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xrz cz x vss sky130_fd_pr__res_xhigh_po w=0.35 l={350*xhigh_tcf}

* rail regulator: replica of one pair half, eight unit sources in series
* (about 6 nA), pass device with a grounded compensation capacitor
xmr rg y vsn y sky130_fd_pr__nfet_01v8_lvt w=50 l=2 as=14.5 ad=14.5 ps=100.58 pd=100.58
xmrl1 mrl1 vbp vdd vbp sky130_fd_pr__pfet_01v8_lvt w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58
xmrl2 mrl2 vbp mrl1 vbp sky130_fd_pr__pfet_01v8_lvt w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58
xmrl3 mrl3 vbp mrl2 vbp sky130_fd_pr__pfet_01v8_lvt w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58
xmrl4 mrl4 vbp mrl3 vbp sky130_fd_pr__pfet_01v8_lvt w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58
xmrl5 mrl5 vbp mrl4 vbp sky130_fd_pr__pfet_01v8_lvt w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58
xmrl6 mrl6 vbp mrl5 vbp sky130_fd_pr__pfet_01v8_lvt w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58
xmrl7 mrl7 vbp mrl6 vbp sky130_fd_pr__pfet_01v8_lvt w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58
xmrl8 rg vbp mrl7 vbp sky130_fd_pr__pfet_01v8_lvt w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58
xmp vsn rgf vss rgf sky130_fd_pr__nfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcr rgf vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* estimated wire loads
xwa a vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xwvsn vsn vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends ccii
