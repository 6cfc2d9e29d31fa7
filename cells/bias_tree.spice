* unit devices for the conveyor legs, 50 nA each
* copy these lines exactly and keep each one a separate instance
*
* nmos unit sink (cascode is dtmos in its own p-well inside the deep n-well on vdd)
* xmain   nx  vbn  vss vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=1   as=5.8  ad=5.8  ps=40.58 pd=40.58
* xcas    out vbnc nx  vbnc sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 as=2.9  ad=2.9  ps=20.58 pd=20.58
* xwell   vbnc vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-9 perim=73.91
*
* pmos unit source (both dtmos, each in its own n-well)
* xmain   px  vbp  vdd vbp  sky130_fd_pr__pfet_01v8_lvt w=16 l=2   as=4.64 ad=4.64 ps=32.58 pd=32.58
* xcas    out vbpc px  vbpc sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 as=4.64 ad=4.64 ps=32.58 pd=32.58
*
* The pw2dn card divides its 900e-12 ohm rs by the area, so an area in um^2 leaves a branch that
* ngspice cannot resolve at nA levels and the operating point hangs or goes false. Every p-well
* junction is therefore given as sidewall only, with area = 1e-9 and perim = P + A*0.3824/0.3743
* (um) for a well of (w+2) x (l+3) um. This keeps the card's capacitance within 4%.

.subckt bias_tree vdd vss iref vbn vbnc vbp vbpc

* reference leg, wide swing
xref_cas iref vbnc ref_x vbnc sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
xref_well vbnc vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-9 perim=73.91
xref_main ref_x vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58

* vbn carries no dc current, so the link only separates the pin from the distributed gate line.
* It is plain poly: a 1 um res_xhigh_po body turns negative with a few volts across it, which
* let a power-up transient settle on a false state drawing milliamps.
xlink iref vbn sky130_fd_pr__res_generic_po w=1.41 l=1

* pmos reference leg
xpleg_main pleg_p vbp vdd vbp sky130_fd_pr__pfet_01v8_lvt w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58
xpleg_cas vbp vbpc pleg_p vbpc sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 as=4.64 ad=4.64 ps=32.58 pd=32.58
xpleg_ncas vbp vbnc pleg_n vbnc sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
xpleg_well vbnc vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-9 perim=73.91
xpleg_nmain pleg_n vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58

* vbpc generator
* The seven short segments share the pmos cascode's channel length, so their threshold tracks it
* over the corners, which a single long device does not.
xpgen_sink vbpc vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
xpgen0 vbpc vbpc pgen1 vbpc sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpgen1 pgen1 vbpc pgen2 vbpc sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpgen2 pgen2 vbpc pgen3 vbpc sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpgen3 pgen3 vbpc pgen4 vbpc sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpgen4 pgen4 vbpc pgen5 vbpc sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpgen5 pgen5 vbpc pgen6 vbpc sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpgen6 pgen6 vbpc vdd vbpc sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* vbnc generator
* Its current is mirrored from the vbpc stack rather than taken from vbp, so that no loop through
* vbp and vbnc can rest at zero current during power-up.
xnsrc0 vbnc vbpc nsrc1 vbpc sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnsrc1 nsrc1 vbpc nsrc2 vbpc sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnsrc2 nsrc2 vbpc nsrc3 vbpc sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnsrc3 nsrc3 vbpc nsrc4 vbpc sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnsrc4 nsrc4 vbpc nsrc5 vbpc sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnsrc5 nsrc5 vbpc nsrc6 vbpc sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnsrc6 nsrc6 vbpc vdd vbpc sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xngen vbnc vbnc vss vbnc sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xngen_well vbnc vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-9 perim=54.04

* estimated wire load
xwire_vbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xwire_vbnc vbnc vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xwire_vbp vbp vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xwire_vbpc vbpc vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4

.ends bias_tree
