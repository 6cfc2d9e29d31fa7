* ccii: dtmos current conveyor with a complementary pseudo-differential input and a class-ab output
* rgn/rgfn, rgp/rgfp and cq/cqf are the two ends of the n rail regulator, the p rail regulator and
* the class-ab bias loop; the top cell ties each pair, the stability bench opens them.
* tcf scales the res_xhigh_po lengths: every instance passes the corner's xhigh_tcf, which restores
* the body's temperature coefficient that ngspice drops; the drawn lengths are those at tcf = 1.
.subckt ccii vdd vss y x xf z vbn vbp rgn rgfn rgp rgfp cq cqf tcf=1

* n pair on rail vsn, dtmos in isolated p-wells
* At ss, 0 C the n dtmos gate voltage follows the width, not the length. 100 um at about 7 nA
* and the p pair at about 7 nA in 150 um leave both rails about 30 mV of room at vcm at slow,
* so both halves regulate between about vcm - 30 mV and vcm + 20 mV.
xm1n bn xf vsn xf sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 as=29.0 ad=29.0 ps=200.58 pd=200.58
xm2n bnr y vsn y sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 as=29.0 ad=29.0 ps=200.58 pd=200.58

* n rail regulator, folded
* The common-gate device holds the replica's drain rdn about 130 mV below vdd, so the feed and
* the replica both keep 4kT/q, the replica also at ff, 70 C with y at vcm + 105 mV. The feed less
* the replica current flows through it into rgn, where a sink takes a seventh of the feed, and
* rgn drives the pass gate. xlkn adds the zero-bias leakage of a p dtmos to the feed, which
* raises the n current at fast only.
xmrn rdn y vsn y sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58
xirn rdn vbp vdd vbp sky130_fd_pr__pfet_01v8_lvt w=1.3 l=8 as=0.377 ad=0.377 ps=3.18 pd=3.18
xlkn rdn vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
xcgn rgn vbp rdn vbp sky130_fd_pr__pfet_01v8_lvt w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xisn_r rgn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmpn vsn rgfn vss rgfn sky130_fd_pr__nfet_01v8_lvt w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
* The n integrating capacitor is small: a larger one slows the
* recovery of a rail that has run out of regulation for part of a signal cycle, which raised the
* THD at slow from 4.8% to 6.5% with 0.45 pF.
xcrn rgn vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* A diode of the pass device's own type bounds the wind-up: at the regulating level it takes
* about a twentieth of the sink's current, and each 30 mV beyond it about three times more, so
* a rail that has left regulation over part of a signal period comes back within it.
xcln rgn rgn vss rgn sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* p pair on rail vsp, dtmos in their own n-wells
xm1p bp xf vsp xf sky130_fd_pr__pfet_01v8_lvt w=150 l=1 as=43.5 ad=43.5 ps=300.58 pd=300.58
xm2p bpr y vsp y sky130_fd_pr__pfet_01v8_lvt w=150 l=1 as=43.5 ad=43.5 ps=300.58 pd=300.58

* p rail regulator, folded as the n one
* The pass device is long because at fast its gate can rise only to within about 40 mV of vdd.
xmrp rdp y vsp y sky130_fd_pr__pfet_01v8_lvt w=30 l=1 as=8.7 ad=8.7 ps=60.58 pd=60.58
xirp rdp vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=1.1 l=2 as=0.319 ad=0.319 ps=2.78 pd=2.78
xcgp rgp vbn rdp vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=1 as=0.348 ad=0.348 ps=2.98 pd=2.98
xisp_r rgp vbp vdd vbp sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmpp vsp rgfp vdd rgfp sky130_fd_pr__pfet_01v8_lvt w=40 l=4 as=11.6 ad=11.6 ps=80.58 pd=80.58
xcrp rgp vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* diode bounding the wind-up, as xcln
xclp rgp rgp vdd rgp sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* n pair loads, level-shifted pmos mirrors
* The mirror gate is driven from the drain through an nmos follower, so the drain sits the
* follower's vgs above a plain diode and m1n keeps its headroom with y at vcm + 105 mV. The
* narrow, long mirror devices and the wider follower keep the mirror input itself out of its
* linear region at ff, 70 C. m3n also carries the p half's y-side current from m4pr.
* The follower's current sets the pole at the mirror gate, which sits inside the x loop: with a
* 0.42 um sink the extracted cell had a resonance near 60 kHz at slow and kept 44 deg, so the
* sink and the follower are four times wider, at the same density and level shift.
xm3n bn gbn vdd gbn sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmdn vdd bn gbn bn sky130_fd_pr__nfet_01v8_lvt w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xisn gbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=2 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xm4n a gbn vdd gbn sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xm3nr bnr gbnr vdd gbnr sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmdnr vdd bnr gbnr bnr sky130_fd_pr__nfet_01v8_lvt w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xisnr gbnr vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=2 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xm4nr k gbnr vdd gbnr sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmk k k vss k sky130_fd_pr__nfet_01v8_lvt w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58
xmkm a k vss k sky130_fd_pr__nfet_01v8_lvt w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58

* p pair loads, nmos diodes and mirrors
* m4pr returns the p half's y-side current through the n half's x-side mirror, so every mirror
* output into a sits near the voltage of its input. It is 2% wide to cancel the systematic gain
* of the m3n mirror, which would otherwise leave the two halves 0.5 mV apart in offset and give
* 1.5% of follower error at slow where the n half hands over.
xm3p bp bp vss bp sky130_fd_pr__nfet_01v8_lvt w=20 l=4 as=5.8 ad=5.8 ps=40.58 pd=40.58
xm4p a bp vss bp sky130_fd_pr__nfet_01v8_lvt w=20 l=4 as=5.8 ad=5.8 ps=40.58 pd=40.58
xm3pr bpr bpr vss bpr sky130_fd_pr__nfet_01v8_lvt w=20 l=4 as=5.8 ad=5.8 ps=40.58 pd=40.58
xm4pr bn bpr vss bpr sky130_fd_pr__nfet_01v8_lvt w=20.4 l=4 as=5.916 ad=5.916 ps=41.38 pd=41.38

* twins of the output mirrors, into z
* Their net current is the pair's output into a, which is the miller capacitor's current, so z
* gets back what the x stage carries for the compensation.
xm4nz z gbn vdd gbn sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmkmz z k vss k sky130_fd_pr__nfet_01v8_lvt w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58
xm4pz z bp vss bp sky130_fd_pr__nfet_01v8_lvt w=20 l=4 as=5.8 ad=5.8 ps=40.58 pd=40.58

* output stages, m6 and m8 on a, m5 and m7 on the battery node g5
* m5 keeps w/l = 4 because at ff, 70 C its gate must stay more than 0.1 V below vdd at the
* quiescent current. The areas are a compromise between the z-to-x match and the load on a:
* with the input conveyor's x left open by its current source, the output pole is set by the
* capacitance of a and x. m5 loads a only through cs, so it can be the larger.
xm5 x g5 vdd g5 sky130_fd_pr__pfet_01v8_lvt w=16 l=4 as=4.64 ad=4.64 ps=32.58 pd=32.58
xm6 x a vss a sky130_fd_pr__nfet_01v8_lvt w=30 l=3 as=8.7 ad=8.7 ps=60.58 pd=60.58
xm7 z g5 vdd g5 sky130_fd_pr__pfet_01v8_lvt w=16 l=4 as=4.64 ad=4.64 ps=32.58 pd=32.58
xm8 z a vss a sky130_fd_pr__nfet_01v8_lvt w=30 l=3 as=8.7 ad=8.7 ps=60.58 pd=60.58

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

* quiescent sense: a fifth of the replica against 7.5 nA from the tree, for about 30 nA
* The output pole of the input conveyor, whose x is open, follows gm of m5 and m6, and at 25 nA
* the extracted cell kept too little margin at fast. Twice the current moved node a far enough to
* unbalance the mirrors into it, and the follower's error at slow rose above 1%. cq is held to
* vdd, so at power-up it starts high and the loop slews down on the replica's large start
* current instead of charging up from the tree.
xm6s cq ar vss ar sky130_fd_pr__nfet_01v8_lvt w=6 l=3 as=1.74 ad=1.74 ps=12.58 pd=12.58
xiqs cq vbp vdd vbp sky130_fd_pr__pfet_01v8_lvt w=7.35 l=8 as=2.1315 ad=2.1315 ps=15.28 pd=15.28
xcq1 cq vdd sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xcq2 cq vdd sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xcq3 cq vdd sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xcq4 cq vdd sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xcq5 cq vdd sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xcq6 cq vdd sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xcq7 cq vdd sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xcq8 cq vdd sky130_fd_pr__cap_mim_m3_1 w=27 l=27

* x loop miller compensation with nulling resistor
* 2.5 pF and about 1 Mohm. With the input conveyor's x open, rz, the capacitance of a and x and
* gm of m5 and m6 form a pole pair near 100 kHz whose damping falls as rz times that gm rises,
* and that gm is highest with the input's +50 nA in m6 at ff, 70 C. rz is short enough to keep
* about 7 dB of gain margin there with the high sheet, and the capacitor large enough to keep
* 55 deg where the input current flows out of x at fast. More capacitance costs loop gain at f0
* at slow, where the follower's error at the handovers sets the THD. Two units, as the kit's MIM
* is at most 30 um a side.
xcm1 a cmz sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcm2 a cmz sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xrz cmz x vss sky130_fd_pr__res_xhigh_po w=0.35 l={180*tcf}

.ends ccii
