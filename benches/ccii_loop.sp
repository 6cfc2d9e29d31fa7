ccii x-loop margin with the loads of the channel's output conveyor
* y is driven from vcm + y_offset through the impedance of node p (2 Mohm and
* 32 pF), x drives r2 into c2 and z drives the 100 kohm load. The x loop is opened
* between x and xf (Tian's double injection), T = (tv*ti - 1)/(tv + ti + 2).

.param load_length=13.59
.param y_offset=0

* supplies and references
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
rmid mid vcm 10k
cmid vcm 0 10p
iref vdd iref 50n
rref vdd iref 1g

* y from the impedance of p
vy ydrive 0 {vdd/2 + y_offset}
ry ydrive y 2meg
cy y 0 32p

xbias vdd 0 iref vbn vbnc vbp vbpc bias_tree
xdut vdd 0 y x xf z vbn vbp rgn rgn rgp rgp cq cq ccii tcf={xhigh_tcf}

* loop joint
vl xf x dc 0 ac 0
il 0 x dc 0 ac 0

* loads of the output conveyor
xres vcm yres x q 0 rnet
rydummy yres vcm 1
xcap vdd 0 yres q rng capbank
vrng rng 0 0
vz z load 0
xload load vcm 0 sky130_fd_pr__res_xhigh_po w=0.35 l={load_length*xhigh_tcf}
cload load vcm 1p

* The res_xhigh_po body's expression can run away in the first plain Newton steps, so the
* operating point starts with gmin stepping, from mid-rail on the signal nets and
* on the joints of the rnet segments, where one sample at ss, 0 C, 0.45 V, low passives ran away.
.option noopiter
.nodeset v(x)={vdd/2} v(q)={vdd/2} v(z)={vdd/2}
.nodeset v(xres.r1_1)={vdd/2} v(xres.r1_2)={vdd/2} v(xres.r1_3)={vdd/2} v(xres.r2_1)={vdd/2} v(xres.r2_2)={vdd/2} v(xres.r2_3)={vdd/2}

.control
set num_threads=1
save vdd x xf y z q vl#branch

foreach offset 0 0.105 -0.105
  alterparam y_offset=$offset
  reset
  op
  * The body model also has false operating points with nets tens of volts outside the rails.
  * Such a point is solved once more in finer gmin steps, and the run stops if it stays outside.
  let half = v(vdd)/2
  let outside = (abs(v(x)-half) gt half) + (abs(v(xf)-half) gt half) + (abs(v(z)-half) gt half)
  let outside = outside + (abs(v(y)-half) gt half) + (abs(v(q)-half) gt half)
  if outside > 0
    echo "note: operating point outside the rails, solved again with gminfactor = 3"
    option gminfactor=3
    op
    let half = v(vdd)/2
    let outside = (abs(v(x)-half) gt half) + (abs(v(xf)-half) gt half) + (abs(v(z)-half) gt half)
    let outside = outside + (abs(v(y)-half) gt half) + (abs(v(q)-half) gt half)
    if outside > 0
      echo "error: no operating point inside the rails"
      quit 1
    end
  end
  echo "case y_offset=$offset"

  alter vl ac = 1
  ac dec 20 10 100meg
  let sense = v(xf)
  let driven = v(x)
  set vrun = $curplot
  alter vl ac = 0
  alter il ac = 1
  ac dec 20 10 100meg
  let branch = vl#branch
  alter il ac = 0

  let tv = -{$vrun}.driven/{$vrun}.sense
  let ti = (1 + branch)/(-branch)
  let loop_gain = (tv*ti - 1)/(tv + ti + 2)
  let loop_mag = mag(loop_gain)
  let loop_phase = 180/pi*cph(loop_gain)
  if loop_mag[0] <= 1
    echo "error: the x loop has no gain at 10 Hz in this case"
    quit 1
  end
  let fu = 0
  let phase_u = 0
  meas ac fu when loop_mag=1 fall=1
  meas ac phase_u find loop_phase when loop_mag=1 fall=1
  if fu <= 0
    echo "error: the x loop never falls through unity gain"
    quit 1
  end
  let pm_deg = 180 + phase_u
  let ugf_khz = fu/1000
  print pm_deg ugf_khz
  destroy $vrun
  destroy $curplot
end
.endc
.end
