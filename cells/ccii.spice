* ccii: dtmos current conveyor with a complementary pseudo-differential input and a class-ab output
* rgn/rgfn, rgp/rgfp and cq/cqf are the two ends of the n rail regulator, the p rail regulator and
* the class-ab bias loop; the top cell ties each pair, the stability bench opens them.
* tcf scales the res_xhigh_po lengths: every instance passes the corner's xhigh_tcf, which restores
* the body's temperature coefficient that ngspice drops; the drawn lengths are those at tcf = 1.
.subckt ccii vdd vss y x xf z vbn vbp rgn rgfn rgp rgfp cq cqf tcf=1

* n pair on rail vsn, dtmos in isolated p-wells
* 50 um at about 8 nA a side keeps the pair alive down to vcm at ss, 0 C
xm1n bn xf vsn xf sky130_fd_pr__nfet_01v8_lvt w=50 l=2 as=14.5 ad=14.5 ps=100.6 pd=100.6
xm2n bnr y vsn y sky130_fd_pr__nfet_01v8_lvt w=50 l=2 as=14.5 ad=14.5 ps=100.6 pd=100.6

* n rail regulator: fifth-size replica of m2n, pass device and its compensation
* the long feed gives nearly the same current at all three corners
xmrn rgn y vsn y sky130_fd_pr__nfet_01v8_lvt w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
xirn rgn vbp vdd vbp sky130_fd_pr__pfet_01v8_lvt w=1.3 l=8 as=0.377 ad=0.377 ps=3.18 pd=3.18
xmpn vsn rgfn vss rgfn sky130_fd_pr__nfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcrn rgfn vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* p pair on rail vsp, dtmos in their own n-wells
xm1p bp xf vsp xf sky130_fd_pr__pfet_01v8_lvt w=50 l=2 as=14.5 ad=14.5 ps=100.6 pd=100.6
xm2p bpr y vsp y sky130_fd_pr__pfet_01v8_lvt w=50 l=2 as=14.5 ad=14.5 ps=100.6 pd=100.6

* p rail regulator, fed through a 20 nA source
* At ff, 70 C the pass gate cannot rise above vsp, so the pass device stays on and the
* source caps the p half at 20 nA, where it works as a tailed pair.
xmrp rgp y vsp y sky130_fd_pr__pfet_01v8_lvt w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
xirp rgp vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmpp vsp rgfp lim rgfp sky130_fd_pr__pfet_01v8_lvt w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
xlim lim vbp vdd vbp sky130_fd_pr__pfet_01v8_lvt w=6.4 l=2 as=1.856 ad=1.856 ps=13.38 pd=13.38
xcrp rgfp vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* n pair loads, level-shifted pmos mirrors
* The mirror gate is driven from the drain through an nmos follower, so the drain sits the
* follower's vgs above a plain diode: about 0.17 V at ss, 0 C, where m1n needs the headroom
* with y at vcm + 105 mV, and a few tens of mV at ff, 70 C.
xm3n bn gbn vdd gbn sky130_fd_pr__pfet_01v8_lvt w=2.5 l=2 as=0.725 ad=0.725 ps=5.58 pd=5.58
xmdn vdd bn gbn bn sky130_fd_pr__nfet_01v8_lvt w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58
xisn gbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xm4n a gbn vdd gbn sky130_fd_pr__pfet_01v8_lvt w=2.5 l=2 as=0.725 ad=0.725 ps=5.58 pd=5.58
xm3nr bnr gbnr vdd gbnr sky130_fd_pr__pfet_01v8_lvt w=2.5 l=2 as=0.725 ad=0.725 ps=5.58 pd=5.58
xmdnr vdd bnr gbnr bnr sky130_fd_pr__nfet_01v8_lvt w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58
xisnr gbnr vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xm4nr k gbnr vdd gbnr sky130_fd_pr__pfet_01v8_lvt w=2.5 l=2 as=0.725 ad=0.725 ps=5.58 pd=5.58
xmk k k vss k sky130_fd_pr__nfet_01v8_lvt w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58
xmkm a k vss k sky130_fd_pr__nfet_01v8_lvt w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58

* p pair loads, nmos diodes and mirrors
xm3p bp bp vss bp sky130_fd_pr__nfet_01v8_lvt w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58
xm4p a bp vss bp sky130_fd_pr__nfet_01v8_lvt w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58
xm3pr bpr bpr vss bpr sky130_fd_pr__nfet_01v8_lvt w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58
xm4pr h bpr vss bpr sky130_fd_pr__nfet_01v8_lvt w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58
xmh h h vdd h sky130_fd_pr__pfet_01v8_lvt w=2.5 l=2 as=0.725 ad=0.725 ps=5.58 pd=5.58
xmhm a h vdd h sky130_fd_pr__pfet_01v8_lvt w=2.5 l=2 as=0.725 ad=0.725 ps=5.58 pd=5.58

* output stages, m6 and m8 on a, m5 and m7 on the battery node g5
* m5 keeps w/l = 4 because at ff, 70 C its gate must stay more than 0.1 V below vdd at the
* quiescent current. The areas are a compromise between the z-to-x match and the load on a:
* with the input conveyor's x left open by its current source, the output pole is set by the
* capacitance of a and x. m5 loads a only through cs, so it can be the larger.
* The z stage is 0.97 of the x stage. At f0 the x stage also carries the Miller capacitor's
* current and vx/ro, which z does not, so a full-size z stage gave the channel 0.75 to 1.1 dB of
* gain above 1/2, and 40 mismatch samples at slow reached -4.497 dB. 0.97 in each conveyor takes
* about 0.5 dB off and centres the mismatch spread of both ranges between the gain limits.
xm5 x g5 vdd g5 sky130_fd_pr__pfet_01v8_lvt w=16 l=4 as=4.64 ad=4.64 ps=32.58 pd=32.58
xm6 x a vss a sky130_fd_pr__nfet_01v8_lvt w=30 l=3 as=8.7 ad=8.7 ps=60.58 pd=60.58
xm7 z g5 vdd g5 sky130_fd_pr__pfet_01v8_lvt w=15.52 l=4 as=4.501 ad=4.501 ps=31.62 pd=31.62
xm8 z a vss a sky130_fd_pr__nfet_01v8_lvt w=29.1 l=3 as=8.439 ad=8.439 ps=58.78 pd=58.78

* class-ab battery from a to g5
* 20 Mohm carries the bias loop's current ip - in, and the same currents are returned at a
* through mirrors, so the battery draws nothing from a. cs keeps g5 on a above 3 kHz.
xrs a g5 vss sky130_fd_pr__res_xhigh_po w=0.35 l={2700*tcf}
xcs1 a g5 sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xcs2 a g5 sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xipb g5 vbp vdd vbp sky130_fd_pr__pfet_01v8_lvt w=25.6 l=8 as=7.424 ad=7.424 ps=51.78 pd=51.78
xinb g5 cqf vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=8 as=11.6 ad=11.6 ps=80.58 pd=80.58
xipa a nb vss nb sky130_fd_pr__nfet_01v8_lvt w=40 l=8 as=11.6 ad=11.6 ps=80.58 pd=80.58
xina a qp vdd qp sky130_fd_pr__pfet_01v8_lvt w=40 l=8 as=11.6 ad=11.6 ps=80.58 pd=80.58

* class-ab bias: replica of one output stage with its own battery
* The battery is a difference of two currents, so its devices are large and long: a 1% error
* between the main and replica battery currents moves the quiescent current by about 20%.
xm5r ar g5r vdd g5r sky130_fd_pr__pfet_01v8_lvt w=16 l=4 as=4.64 ad=4.64 ps=32.58 pd=32.58
xm6r ar ar vss ar sky130_fd_pr__nfet_01v8_lvt w=30 l=3 as=8.7 ad=8.7 ps=60.58 pd=60.58
xrsr ar g5r vss sky130_fd_pr__res_xhigh_po w=0.35 l={2700*tcf}
xipbr g5r vbp vdd vbp sky130_fd_pr__pfet_01v8_lvt w=25.6 l=8 as=7.424 ad=7.424 ps=51.78 pd=51.78
xinbr g5r cqf vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=8 as=11.6 ad=11.6 ps=80.58 pd=80.58
xipar ar nb vss nb sky130_fd_pr__nfet_01v8_lvt w=40 l=8 as=11.6 ad=11.6 ps=80.58 pd=80.58
xinar ar qp vdd qp sky130_fd_pr__pfet_01v8_lvt w=40 l=8 as=11.6 ad=11.6 ps=80.58 pd=80.58

* return mirrors of the battery currents
xipc nb vbp vdd vbp sky130_fd_pr__pfet_01v8_lvt w=25.6 l=8 as=7.424 ad=7.424 ps=51.78 pd=51.78
xnb nb nb vss nb sky130_fd_pr__nfet_01v8_lvt w=40 l=8 as=11.6 ad=11.6 ps=80.58 pd=80.58
xmq qp cqf vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=8 as=11.6 ad=11.6 ps=80.58 pd=80.58
xmqd qp qp vdd qp sky130_fd_pr__pfet_01v8_lvt w=40 l=8 as=11.6 ad=11.6 ps=80.58 pd=80.58

* quiescent sense: a fifth of the replica against 5 nA from the tree, for about 23 nA
* cq is held to vdd, so at power-up it starts high and the loop slews down on the replica's
* large start current instead of charging up from 5 nA.
xm6s cq ar vss ar sky130_fd_pr__nfet_01v8_lvt w=6 l=3 as=1.74 ad=1.74 ps=12.58 pd=12.58
xiqs cq vbp vdd vbp sky130_fd_pr__pfet_01v8_lvt w=4.9 l=8 as=1.421 ad=1.421 ps=10.38 pd=10.38
xcq1 cq vdd sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xcq2 cq vdd sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xcq3 cq vdd sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xcq4 cq vdd sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xcq5 cq vdd sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xcq6 cq vdd sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xcq7 cq vdd sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xcq8 cq vdd sky130_fd_pr__cap_mim_m3_1 w=27 l=27

* x loop miller compensation with nulling resistor
* 2.2 pF and about 1.7 Mohm: the input conveyor's x is open, so its output pole is set by the
* capacitance of a (0.65 pF drawn, a quarter of it well junction) and x; 1.8 pF with 1.1 Mohm left
* 38 deg at fast on the extracted cell. Two units, as the kit's MIM is at most 30 um a side.
xcm1 a cmz sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5
xcm2 a cmz sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5
xrz cmz x vss sky130_fd_pr__res_xhigh_po w=0.35 l={300*tcf}

.ends ccii
