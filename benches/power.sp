pocalis_ch idle power in both ranges
.include $ROOT/cells/pocalis_ch.spice

.param load_length=13.59
.param range_level=0

* supplies and references
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
rmid mid vcm 10k
cmid vcm 0 10p
iref vdd iref 50n
rref vdd iref 1g
vrng rngdrive 0 {range_level*vdig}
rrng rngdrive rng 1k

* idle input, 100 Mohm and 1 pF
isig 0 src dc 0
rsrc src vcm 100meg
csrc src vcm 1p
vin src iin 0

xdut vdd 0 vcm iref iin iout rng pocalis_ch

* The res_xhigh_po body's expression can run away in the first plain Newton steps, so the
* operating point starts with gmin stepping, from mid-rail on the signal nets and
* on the joints of the rnet segments, where one sample at ss, 0 C, 0.45 V, low passives ran away.
.option noopiter
.nodeset v(xdut.p)={vdd/2} v(xdut.x2)={vdd/2} v(xdut.q)={vdd/2} v(iin)={vdd/2}
.nodeset v(xdut.xres.r1_1)={vdd/2} v(xdut.xres.r1_2)={vdd/2} v(xdut.xres.r1_3)={vdd/2} v(xdut.xres.r2_1)={vdd/2} v(xdut.xres.r2_2)={vdd/2} v(xdut.xres.r2_3)={vdd/2}

* load, 100 kohm res_xhigh_po and 1 pF to vcm
vout iout load 0
xload load vcm 0 sky130_fd_pr__res_xhigh_po w=0.35 l={load_length*xhigh_tcf}
cload load vcm 1p

.control
set num_threads=1
save vdd vdd#branch mid vmid#branch vcm iin iout xdut.p xdut.x2 xdut.q

* idle current comes from a transient, because a failed operating point
* silently turns into a transient one and can leave the circuit unsettled
foreach level 0 1
  alterparam range_level=$level
  reset
  tran 10u 6m 0 10u

  * The body model also has false operating points with nets tens of volts outside the rails.
  * Such a point is solved once more in finer gmin steps, and the run stops if it stays outside.
  let half = v(vdd)[0]/2
  let outside = (abs(v(vcm)[0]-half) gt half) + (abs(v(iin)[0]-half) gt half) + (abs(v(iout)[0]-half) gt half)
  let outside = outside + (abs(v(xdut.p)[0]-half) gt half) + (abs(v(xdut.x2)[0]-half) gt half) + (abs(v(xdut.q)[0]-half) gt half)
  if outside > 0
    echo "note: operating point outside the rails, solved again with gminfactor = 3"
    option gminfactor=3
    tran 10u 6m 0 10u
    let half = v(vdd)[0]/2
    let outside = (abs(v(vcm)[0]-half) gt half) + (abs(v(iin)[0]-half) gt half) + (abs(v(iout)[0]-half) gt half)
    let outside = outside + (abs(v(xdut.p)[0]-half) gt half) + (abs(v(xdut.x2)[0]-half) gt half) + (abs(v(xdut.q)[0]-half) gt half)
    if outside > 0
      echo "error: no operating point inside the rails"
      quit 1
    end
  end

  let supply = -v(vdd)*vdd#branch - v(mid)*vmid#branch
  let p_idle = 0
  meas tran p_idle avg supply from=4m to=6m
  if p_idle <= 0
    echo "error: no idle power"
    quit 1
  end
  let uw = p_idle*1e6
  print uw
end
.endc
.end
