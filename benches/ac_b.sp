pocalis_ch range B small-signal response
.include $ROOT/cells/pocalis_ch.spice

.param load_length=13.59

* supplies and references
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
rmid mid vcm 10k
cmid vcm 0 10p
iref vdd iref 50n
rref vdd iref 1g
vrng rngdrive 0 {vdig}
rrng rngdrive rng 1k

* input current source, 100 Mohm and 1 pF
isig 0 src dc 0 ac 1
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

* drawn passives, measured on their own copies
vr1 rp 0 {vdd/2} ac 1
vr2 rx2 0 {vdd/2} ac 1
xrnet mid rp rx2 mid 0 rnet

* the bank is measured with its switches off and on, independent of the range pin's
* polarity, so the formula holds the drawn c1 (range A) or c1 + c1b (range B)
vc1off cpoff 0 {vdd/2} ac 1
vc2off cqoff 0 {vdd/2} ac 1
xcapoff vdd 0 cpoff cqoff rngoff capbank
vrngoff rngoff 0 0
vc1on cpon 0 {vdd/2} ac 1
vc2on cqon 0 {vdd/2} ac 1
xcapon vdd 0 cpon cqon rngon capbank
vrngon rngon 0 {vdig}

.control
set num_threads=1
save vdd vcm iin iout xdut.p xdut.x2 xdut.q vin#branch vout#branch vr1#branch vr2#branch vc1off#branch vc2off#branch vc1on#branch vc2on#branch
op

* The body model also has false operating points with nets tens of volts outside the rails.
* Such a point is solved once more in finer gmin steps, and the run stops if it stays outside.
let half = v(vdd)/2
let outside = (abs(v(vcm)-half) gt half) + (abs(v(iin)-half) gt half) + (abs(v(iout)-half) gt half)
let outside = outside + (abs(v(xdut.p)-half) gt half) + (abs(v(xdut.x2)-half) gt half) + (abs(v(xdut.q)-half) gt half)
if outside > 0
  echo "note: operating point outside the rails, solved again with gminfactor = 3"
  option gminfactor=3
  op
  let half = v(vdd)/2
  let outside = (abs(v(vcm)-half) gt half) + (abs(v(iin)-half) gt half) + (abs(v(iout)-half) gt half)
  let outside = outside + (abs(v(xdut.p)-half) gt half) + (abs(v(xdut.x2)-half) gt half) + (abs(v(xdut.q)-half) gt half)
  if outside > 0
    echo "error: no operating point inside the rails"
    quit 1
  end
end

ac dec 50 500 20k

let h = vout#branch/vin#branch
let hr = real(h)
let hi = imag(h)
set wr_singlescale
set wr_vecnames
wrdata ac.dat hr hi

* admittances at the lowest frequency
let w = 2*pi*real(frequency[0])
let r1 = 1/real(-vr1#branch[0])
let r2 = 1/real(-vr2#branch[0])
let c1off = imag(-vc1off#branch[0])/w
let c2off = imag(-vc2off#branch[0])/w
let c1on = imag(-vc1on#branch[0])/w
let c2on = imag(-vc2on#branch[0])/w
let c1 = (c1off gt c1on)*c1off + (c1off le c1on)*c1on
let c2 = (c2off gt c2on)*c2off + (c2off le c2on)*c2on
if r1 <= 0 or r2 <= 0 or c1 <= 0 or c2 <= 0
  echo "error: a drawn passive measured zero or negative"
  quit 1
end
print r1 > passives.dat
print r2 >> passives.dat
print c1 >> passives.dat
print c2 >> passives.dat
.endc
.end
