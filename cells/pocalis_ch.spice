* pocalis_ch: one band-pass channel
.subckt pocalis_ch vdd vss vcm iref iin iout rng
xbias vdd vss iref vbn vbnc vbp vbpc bias_tree

* input conveyor, x held at vcm by its own loop
xcc1 vdd vss vcm iin iin p vbn vbp rgn1 rgn1 rgp1 rgp1 cq1 cq1 ccii tcf={xhigh_tcf}

* output conveyor follows p onto x2
xcc2 vdd vss p x2 x2 iout vbn vbp rgn2 rgn2 rgp2 rgp2 cq2 cq2 ccii tcf={xhigh_tcf}

xres vcm p x2 q vss rnet
xcap vdd vss p q rng capbank
.ends pocalis_ch
