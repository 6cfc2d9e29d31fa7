ccii operating point and small-signal figures with its output-conveyor loads
* One ccii as the output conveyor of the channel: y driven at vcm + y_offset,
* x into r2 and c2, z into the 100 kohm load. y is stepped over vcm +- 105 mV in
* 15 mV steps. y also drives the second copy used for ro_x, so cy_pf and iy_na
* count two conveyors' y pins.

.param load_length=13.59
.param y_offset=0

* supplies and references
vdd vdd 0 {vdd}
vcc vddc 0 {vdd}
vmid mid 0 {vdd/2}
rmid mid vcm 10k
cmid vcm 0 10p
iref vdd iref 50n
rref vdd iref 1g
vy ydrive 0 {vdd/2 + y_offset}
* 4kT/q at the run's temperature, for the replicas' headroom
bkt kt4 0 v={4*1.380649e-23*(temper + 273.15)/1.602176634e-19}
vysense ydrive y 0 ac 0

xbias vdd 0 iref vbn vbnc vbp vbpc bias_tree
xdut vddc 0 y x x z vbn vbp rgn rgn rgp rgp cq cq ccii tcf={xhigh_tcf}

* a second copy with its x loop closed for dc only, for ro of the x stage;
* read at 1 Hz, since at higher frequencies the miller capacitor lets x move a
xopen vdd 0 y xo xfo zo vbn vbp rgno rgno rgpo rgpo cqo cqo ccii tcf={xhigh_tcf}
lxfo xfo xo 1e13
cxfo xfo 0 1e3
vzo zo vcm 0
ixo 0 xo dc 0 ac 0

* loads of the output conveyor
xres vcm yres x q 0 rnet
rydummy yres vcm 1
xcap vdd 0 yres q rng capbank
vrng rng 0 0
vzsense z load 0 ac 0
xload load vcm 0 sky130_fd_pr__res_xhigh_po w=0.35 l={load_length*xhigh_tcf}
cload load vcm 1p
ix 0 x dc 0 ac 0

* The res_xhigh_po body's expression can run away in the first plain Newton steps, so the
* operating point starts with gmin stepping, from mid-rail on the signal nets and
* on the joints of the rnet segments, where one sample at ss, 0 C, 0.45 V, low passives ran away.
.option noopiter
.nodeset v(x)={vdd/2} v(xo)={vdd/2} v(q)={vdd/2}
.nodeset v(xres.r1_1)={vdd/2} v(xres.r1_2)={vdd/2} v(xres.r1_3)={vdd/2} v(xres.r2_1)={vdd/2} v(xres.r2_2)={vdd/2} v(xres.r2_3)={vdd/2}

.control
set num_threads=1
save vdd x y z q xo kt4 xdut.bn xdut.bnr xdut.vsn xdut.bp xdut.bpr xdut.vsp xdut.rdn xdut.rdp
+ vysense#branch vzsense#branch vcc#branch

let follow_worst = 0
let track_worst = 1
let replica_worst = 1e6
let steps = 0
foreach offset -0.105 -0.09 -0.075 -0.06 -0.045 -0.03 -0.015 0 0.015 0.03 0.045 0.06 0.075 0.09 0.105
  alterparam y_offset=$offset
  reset
  op
  * The body model also has false operating points with nets tens of volts outside the rails.
  * Such a point is solved once more in finer gmin steps, and the run stops if it stays outside.
  let half = v(vdd)/2
  let outside = (abs(v(x)-half) gt half) + (abs(v(xo)-half) gt half) + (abs(v(z)-half) gt half)
  let outside = outside + (abs(v(y)-half) gt half) + (abs(v(q)-half) gt half)
  if outside > 0
    echo "note: operating point outside the rails, solved again with gminfactor = 3"
    option gminfactor=3
    op
    let half = v(vdd)/2
    let outside = (abs(v(x)-half) gt half) + (abs(v(xo)-half) gt half) + (abs(v(z)-half) gt half)
    let outside = outside + (abs(v(y)-half) gt half) + (abs(v(q)-half) gt half)
    if outside > 0
      echo "error: no operating point inside the rails"
      quit 1
    end
  end
  let iy_na = -vysense#branch*1e9
  let iq_na = -vcc#branch*1e9
  let vx_offset_mv = (v(x) - v(y))*1000
  let n_vds = min(v(xdut.bn), v(xdut.bnr)) - v(xdut.vsn)
  let p_vsd = v(xdut.vsp) - max(v(xdut.bp), v(xdut.bpr))
  let pair_vds_mv = min(n_vds, p_vsd)*1000
  let replica_n_mv = (v(xdut.rdn) - v(xdut.vsn))*1000
  let replica_p_mv = (v(xdut.vsp) - v(xdut.rdp))*1000
  let replica_mv = min(replica_n_mv, replica_p_mv)
  let replica_margin = replica_mv - v(kt4)*1000
  if replica_margin < replica_worst
    let replica_worst = replica_margin
  end
  echo "case y_offset=$offset"
  print iy_na iq_na vx_offset_mv pair_vds_mv replica_n_mv replica_p_mv

  * follower gain and rail tracking at 10 hz
  alter vysense ac = 1
  ac lin 1 10 10
  let follow = mag(v(x)/v(y))
  let track_n = mag(v(xdut.vsn)/v(y))
  let track_p = mag(v(xdut.vsp)/v(y))
  let track = max(track_n, track_p)
  print follow track_n track_p
  if abs(follow - 1) > follow_worst
    let follow_worst = abs(follow - 1)
  end
  if track < track_worst
    let track_worst = track
  end
  let steps = steps + 1

  * y input capacitance
  ac lin 1 1k 1k
  let cy_pf = imag(-vysense#branch)/(2*pi*1k)*1e12
  print cy_pf
  alter vysense ac = 0

  * rx and current gain
  alter ix ac = 1
  ac lin 1 1k 1k
  let rx_ohm = mag(v(x))
  let alpha = mag(vzsense#branch)
  print rx_ohm alpha
  alter ix ac = 0

  * z output resistance
  alter vzsense ac = 1
  ac lin 1 100 100
  let ro_z_mohm = 1/mag(vzsense#branch)/1e6
  print ro_z_mohm
  alter vzsense ac = 0

  * x output resistance, loop open for ac and x unloaded
  alter ixo ac = 1
  ac lin 1 1 1
  let ro_x_mohm = mag(v(xo))/1e6
  alter ixo ac = 0
  print ro_x_mohm
end

* worst cases over the steps of y, which only stand if every step ran
if steps < 15
  echo "error: only $&steps of 15 steps of y ran"
  quit 1
end
let follow_err_pct = follow_worst*100
let track_min = track_worst
let replica_margin_mv = replica_worst
print follow_err_pct track_min replica_margin_mv
.endc
.end
