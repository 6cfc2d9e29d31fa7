.subckt capbank vdd vss p q rng

* twenty equal units each, 1.59 pF by the kit card, so the layout can interleave them

* c1
xc1_0 p vss sky130_fd_pr__cap_mim_m3_1 w=28.05 l=28.05
xc1_1 p vss sky130_fd_pr__cap_mim_m3_1 w=28.05 l=28.05
xc1_2 p vss sky130_fd_pr__cap_mim_m3_1 w=28.05 l=28.05
xc1_3 p vss sky130_fd_pr__cap_mim_m3_1 w=28.05 l=28.05
xc1_4 p vss sky130_fd_pr__cap_mim_m3_1 w=28.05 l=28.05
xc1_5 p vss sky130_fd_pr__cap_mim_m3_1 w=28.05 l=28.05
xc1_6 p vss sky130_fd_pr__cap_mim_m3_1 w=28.05 l=28.05
xc1_7 p vss sky130_fd_pr__cap_mim_m3_1 w=28.05 l=28.05
xc1_8 p vss sky130_fd_pr__cap_mim_m3_1 w=28.05 l=28.05
xc1_9 p vss sky130_fd_pr__cap_mim_m3_1 w=28.05 l=28.05
xc1_10 p vss sky130_fd_pr__cap_mim_m3_1 w=28.05 l=28.05
xc1_11 p vss sky130_fd_pr__cap_mim_m3_1 w=28.05 l=28.05
xc1_12 p vss sky130_fd_pr__cap_mim_m3_1 w=28.05 l=28.05
xc1_13 p vss sky130_fd_pr__cap_mim_m3_1 w=28.05 l=28.05
xc1_14 p vss sky130_fd_pr__cap_mim_m3_1 w=28.05 l=28.05
xc1_15 p vss sky130_fd_pr__cap_mim_m3_1 w=28.05 l=28.05
xc1_16 p vss sky130_fd_pr__cap_mim_m3_1 w=28.05 l=28.05
xc1_17 p vss sky130_fd_pr__cap_mim_m3_1 w=28.05 l=28.05
xc1_18 p vss sky130_fd_pr__cap_mim_m3_1 w=28.05 l=28.05
xc1_19 p vss sky130_fd_pr__cap_mim_m3_1 w=28.05 l=28.05

* c1b
xc1b_0 p bot1 sky130_fd_pr__cap_mim_m3_1 w=28.05 l=28.05
xc1b_1 p bot1 sky130_fd_pr__cap_mim_m3_1 w=28.05 l=28.05
xc1b_2 p bot1 sky130_fd_pr__cap_mim_m3_1 w=28.05 l=28.05
xc1b_3 p bot1 sky130_fd_pr__cap_mim_m3_1 w=28.05 l=28.05
xc1b_4 p bot1 sky130_fd_pr__cap_mim_m3_1 w=28.05 l=28.05
xc1b_5 p bot1 sky130_fd_pr__cap_mim_m3_1 w=28.05 l=28.05
xc1b_6 p bot1 sky130_fd_pr__cap_mim_m3_1 w=28.05 l=28.05
xc1b_7 p bot1 sky130_fd_pr__cap_mim_m3_1 w=28.05 l=28.05
xc1b_8 p bot1 sky130_fd_pr__cap_mim_m3_1 w=28.05 l=28.05
xc1b_9 p bot1 sky130_fd_pr__cap_mim_m3_1 w=28.05 l=28.05
xc1b_10 p bot1 sky130_fd_pr__cap_mim_m3_1 w=28.05 l=28.05
xc1b_11 p bot1 sky130_fd_pr__cap_mim_m3_1 w=28.05 l=28.05
xc1b_12 p bot1 sky130_fd_pr__cap_mim_m3_1 w=28.05 l=28.05
xc1b_13 p bot1 sky130_fd_pr__cap_mim_m3_1 w=28.05 l=28.05
xc1b_14 p bot1 sky130_fd_pr__cap_mim_m3_1 w=28.05 l=28.05
xc1b_15 p bot1 sky130_fd_pr__cap_mim_m3_1 w=28.05 l=28.05
xc1b_16 p bot1 sky130_fd_pr__cap_mim_m3_1 w=28.05 l=28.05
xc1b_17 p bot1 sky130_fd_pr__cap_mim_m3_1 w=28.05 l=28.05
xc1b_18 p bot1 sky130_fd_pr__cap_mim_m3_1 w=28.05 l=28.05
xc1b_19 p bot1 sky130_fd_pr__cap_mim_m3_1 w=28.05 l=28.05

* c2
xc2_0 q vss sky130_fd_pr__cap_mim_m3_1 w=28.05 l=28.05
xc2_1 q vss sky130_fd_pr__cap_mim_m3_1 w=28.05 l=28.05
xc2_2 q vss sky130_fd_pr__cap_mim_m3_1 w=28.05 l=28.05
xc2_3 q vss sky130_fd_pr__cap_mim_m3_1 w=28.05 l=28.05
xc2_4 q vss sky130_fd_pr__cap_mim_m3_1 w=28.05 l=28.05
xc2_5 q vss sky130_fd_pr__cap_mim_m3_1 w=28.05 l=28.05
xc2_6 q vss sky130_fd_pr__cap_mim_m3_1 w=28.05 l=28.05
xc2_7 q vss sky130_fd_pr__cap_mim_m3_1 w=28.05 l=28.05
xc2_8 q vss sky130_fd_pr__cap_mim_m3_1 w=28.05 l=28.05
xc2_9 q vss sky130_fd_pr__cap_mim_m3_1 w=28.05 l=28.05
xc2_10 q vss sky130_fd_pr__cap_mim_m3_1 w=28.05 l=28.05
xc2_11 q vss sky130_fd_pr__cap_mim_m3_1 w=28.05 l=28.05
xc2_12 q vss sky130_fd_pr__cap_mim_m3_1 w=28.05 l=28.05
xc2_13 q vss sky130_fd_pr__cap_mim_m3_1 w=28.05 l=28.05
xc2_14 q vss sky130_fd_pr__cap_mim_m3_1 w=28.05 l=28.05
xc2_15 q vss sky130_fd_pr__cap_mim_m3_1 w=28.05 l=28.05
xc2_16 q vss sky130_fd_pr__cap_mim_m3_1 w=28.05 l=28.05
xc2_17 q vss sky130_fd_pr__cap_mim_m3_1 w=28.05 l=28.05
xc2_18 q vss sky130_fd_pr__cap_mim_m3_1 w=28.05 l=28.05
xc2_19 q vss sky130_fd_pr__cap_mim_m3_1 w=28.05 l=28.05

* c2b
xc2b_0 q bot2 sky130_fd_pr__cap_mim_m3_1 w=28.05 l=28.05
xc2b_1 q bot2 sky130_fd_pr__cap_mim_m3_1 w=28.05 l=28.05
xc2b_2 q bot2 sky130_fd_pr__cap_mim_m3_1 w=28.05 l=28.05
xc2b_3 q bot2 sky130_fd_pr__cap_mim_m3_1 w=28.05 l=28.05
xc2b_4 q bot2 sky130_fd_pr__cap_mim_m3_1 w=28.05 l=28.05
xc2b_5 q bot2 sky130_fd_pr__cap_mim_m3_1 w=28.05 l=28.05
xc2b_6 q bot2 sky130_fd_pr__cap_mim_m3_1 w=28.05 l=28.05
xc2b_7 q bot2 sky130_fd_pr__cap_mim_m3_1 w=28.05 l=28.05
xc2b_8 q bot2 sky130_fd_pr__cap_mim_m3_1 w=28.05 l=28.05
xc2b_9 q bot2 sky130_fd_pr__cap_mim_m3_1 w=28.05 l=28.05
xc2b_10 q bot2 sky130_fd_pr__cap_mim_m3_1 w=28.05 l=28.05
xc2b_11 q bot2 sky130_fd_pr__cap_mim_m3_1 w=28.05 l=28.05
xc2b_12 q bot2 sky130_fd_pr__cap_mim_m3_1 w=28.05 l=28.05
xc2b_13 q bot2 sky130_fd_pr__cap_mim_m3_1 w=28.05 l=28.05
xc2b_14 q bot2 sky130_fd_pr__cap_mim_m3_1 w=28.05 l=28.05
xc2b_15 q bot2 sky130_fd_pr__cap_mim_m3_1 w=28.05 l=28.05
xc2b_16 q bot2 sky130_fd_pr__cap_mim_m3_1 w=28.05 l=28.05
xc2b_17 q bot2 sky130_fd_pr__cap_mim_m3_1 w=28.05 l=28.05
xc2b_18 q bot2 sky130_fd_pr__cap_mim_m3_1 w=28.05 l=28.05
xc2b_19 q bot2 sky130_fd_pr__cap_mim_m3_1 w=28.05 l=28.05

* range switches, dtmos in their own p-wells inside the deep n-well on vdd
* Each switch is five fingers of 0.42 um by 0.55 um, the lowest on-resistance per width at slow.
* The inner source and drain strips are shared, so each counts half to the fingers on either side.
* The p-well junctions are given as sidewall only, as in bias_tree.spice, because the kit's area
* form does not converge at these currents.
xsw1_0 bot1 sw vss sw sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.55 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
xsw1_1 bot1 sw vss sw sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.55 as=0.0609 ad=0.0609 ps=0.71 pd=0.71
xsw1_2 bot1 sw vss sw sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.55 as=0.0609 ad=0.0609 ps=0.71 pd=0.71
xsw1_3 bot1 sw vss sw sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.55 as=0.0609 ad=0.0609 ps=0.71 pd=0.71
xsw1_4 bot1 sw vss sw sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.55 as=0.0609 ad=0.1218 ps=0.71 pd=1.42
xsw1_well sw vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-9 perim=35.74
xsw2_0 bot2 sw vss sw sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.55 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
xsw2_1 bot2 sw vss sw sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.55 as=0.0609 ad=0.0609 ps=0.71 pd=0.71
xsw2_2 bot2 sw vss sw sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.55 as=0.0609 ad=0.0609 ps=0.71 pd=0.71
xsw2_3 bot2 sw vss sw sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.55 as=0.0609 ad=0.0609 ps=0.71 pd=0.71
xsw2_4 bot2 sw vss sw sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.55 as=0.0609 ad=0.1218 ps=0.71 pd=1.42
xsw2_well sw vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-9 perim=35.74

* range driver, rng high selects range b
xinv1_p rngb rng vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xinv1_n rngb rng vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xinv2_p sw rngb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 as=3.48 ad=3.48 ps=24.58 pd=24.58
xinv2_n sw rngb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.8 as=0.58 ad=0.58 ps=4.58 pd=4.58

* The switch wells and the pull-up drain couple about 50 fF from vdd onto sw, and below about
* 0.3 V of supply the pull-down cannot hold sw against it. This capacitor keeps sw under 20 mV
* while vdd ramps with rng low.
xhold_sw sw vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26

* estimated wire load
xwire_p p vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xwire_q q vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xwire_sw sw vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* estimated bottom-plate and wire load of c1b and c2b (metal3 to substrate, about 0.29 pF)
xwire_bot1 bot1 vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xwire_bot2 bot2 vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12

.ends capbank
