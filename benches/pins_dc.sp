pocalis_ch dc levels and limits of iin and iout
.include $ROOT/cells/pocalis_ch.spice

* Range A, three copies with their own fixtures, swept by slow ramps, because a .dc sweep
* starts every point with gmin stepping (noopiter) and takes minutes a point. xdut takes a
* current into iin through the bench's source and load, xforce has iout forced by a source
* instead of the load, and xgate has rng swept from vss to the logic supply.

.param load_length=13.59
.param ramp=60m

* supplies and references
vdd vdd 0 {vdd}
vddg vddg 0 {vdd}
vmid mid 0 {vdd/2}
rmid mid vcm 10k
cmid vcm 0 10p
iref vdd iref 50n
rref vdd iref 1g
rmid_f mid vcm_f 10k
cmid_f vcm_f 0 10p
iref_f vdd iref_f 50n
rref_f vdd iref_f 1g
rmid_g mid vcm_g 10k
cmid_g vcm_g 0 10p
iref_g vddg iref_g 50n
rref_g vddg iref_g 1g
vlogic logic 0 {vdig}
vrng rng 0 0
vrng_g rngdrive_g 0 pwl(0 0 {ramp} {vdig})
rrng_g rngdrive_g rng_g 1k

* current into iin from 0 to -100 nA and on to +100 nA, 100 Mohm and 1 pF
isig 0 src dc 0 pwl(0 0 {ramp/3} -100n {ramp} 100n)
rsrc src vcm 100meg
csrc src vcm 1p
vin src iin 0
rsrc_f src_f vcm_f 100meg
csrc_f src_f vcm_f 1p
vin_f src_f iin_f 0
rsrc_g src_g vcm_g 100meg
csrc_g src_g vcm_g 1p
vin_g src_g iin_g 0

xdut vdd 0 vcm iref iin iout rng pocalis_ch
xforce vdd 0 vcm_f iref_f iin_f iout_f rng pocalis_ch
xgate vddg 0 vcm_g iref_g iin_g iout_g rng_g pocalis_ch

.option noopiter
.nodeset v(xdut.p)={vdd/2} v(xdut.x2)={vdd/2} v(xdut.q)={vdd/2} v(iin)={vdd/2}
.nodeset v(xdut.xres.r1_1)={vdd/2} v(xdut.xres.r1_2)={vdd/2} v(xdut.xres.r1_3)={vdd/2} v(xdut.xres.r2_1)={vdd/2} v(xdut.xres.r2_2)={vdd/2} v(xdut.xres.r2_3)={vdd/2}
.nodeset v(xforce.p)={vdd/2} v(xforce.x2)={vdd/2} v(xforce.q)={vdd/2} v(iin_f)={vdd/2}
.nodeset v(xforce.xres.r1_1)={vdd/2} v(xforce.xres.r1_2)={vdd/2} v(xforce.xres.r1_3)={vdd/2} v(xforce.xres.r2_1)={vdd/2} v(xforce.xres.r2_2)={vdd/2} v(xforce.xres.r2_3)={vdd/2}
.nodeset v(xgate.p)={vdd/2} v(xgate.x2)={vdd/2} v(xgate.q)={vdd/2} v(iin_g)={vdd/2}
.nodeset v(xgate.xres.r1_1)={vdd/2} v(xgate.xres.r1_2)={vdd/2} v(xgate.xres.r1_3)={vdd/2} v(xgate.xres.r2_1)={vdd/2} v(xgate.xres.r2_2)={vdd/2} v(xgate.xres.r2_3)={vdd/2}

* loads, 100 kohm res_xhigh_po and 1 pF to vcm; iout of xforce from vdd/2 to vss, then to vdd
vout iout load 0
xload load vcm 0 sky130_fd_pr__res_xhigh_po w=0.35 l={load_length*xhigh_tcf}
cload load vcm 1p
vforce iout_f 0 pwl(0 {vdd/2} {ramp/4} 0 {ramp} {vdd})
vout_g iout_g load_g 0
xload_g load_g vcm_g 0 sky130_fd_pr__res_xhigh_po w=0.35 l={load_length*xhigh_tcf}
cload_g load_g vcm_g 1p

.control
set num_threads=1
save vdd vcm iin iout xdut.p vout#branch vin#branch vcm_f iout_f vforce#branch vddg#branch rng_g
tran 20u 60m 0 50u

* levels with no input, at the operating point
let half = v(vdd)[0]/2
let outside = (abs(v(iin)[0]-half) gt half) + (abs(v(xdut.p)[0]-half) gt half) + (abs(v(iout)[0]-half) gt half)
if outside > 0
  echo "error: no operating point inside the rails"
  quit 1
end
let vcm_mv = v(vcm)[0]*1e3
let iin_offset_mv = (v(iin)[0] - v(vcm)[0])*1e3
let p_offset_mv = (v(xdut.p)[0] - v(vcm)[0])*1e3
let iout_idle_na = vout#branch[0]*1e9

* current into iin that takes p 105 mV off vcm, the edge of the swing over which the conveyors
* are verified, and the largest move of the iin pin and of the output current up to there
let vp = v(xdut.p) - v(vcm)
let vx = abs(v(iin) - v(vcm))
let i_p_low = 0
let i_p_high = 0
meas tran i_p_low find vin#branch when vp=-0.105 cross=1
meas tran i_p_high find vin#branch when vp=0.105 cross=1
if i_p_low le 10n or i_p_high ge -10n
  echo "error: p did not reach vcm +- 105 mV within +-100 nA into iin"
  quit 1
end
let iin_max_na = i_p_low*1e9
let iin_min_na = i_p_high*1e9
let inside = (vin#branch ge i_p_high) and (vin#branch le i_p_low)
let iin_move_mv = vecmax(inside*vx)*1e3
let iout_shift = abs(vout#branch - vout#branch[0])
let iout_move_na = vecmax(inside*iout_shift)*1e9

* the window around vcm within which the output current of xforce stays within 1 nA of its
* value with iout at vdd/2
let shift = abs(vforce#branch - vforce#branch[0])
let vz = v(iout_f) - v(iout_f)[0]
let below = (vz lt 0) and (shift gt 1n)
let above = (vz gt 0) and (shift gt 1n)
if vecmax(below) = 0 or vecmax(above) = 0
  echo "error: the output current did not move by 1 nA anywhere between the rails"
  quit 1
end
let iout_window_low_mv = vecmax(below*vz - 10*(1 - below))*1e3
let iout_window_high_mv = -vecmax(-above*vz - 10*(1 - above))*1e3

* supply current of xgate above the larger of its values with rng low and with rng at the logic
* supply, the crossover current of the range driver's first inverter; range B's own current (the
* switches' forward junctions) is in both
let supply = -vddg#branch
let last = length(supply) - 1
let settled = supply[0]
if supply[last] gt settled
  let settled = supply[last]
end
let rng_crossover_na = (vecmax(supply) - settled)*1e9
let rng_b_extra_na = (supply[last] - supply[0])*1e9
if vecmax(v(rng_g)) lt 1.5
  echo "error: the rng sweep did not reach the logic supply"
  quit 1
end

print vcm_mv iin_offset_mv p_offset_mv iout_idle_na
print iin_min_na iin_max_na iin_move_mv iout_move_na
print iout_window_low_mv iout_window_high_mv
print rng_crossover_na rng_b_extra_na
.endc
.end
