pocalis_ch class-ab output currents of both conveyors, idle and over a sine at f0
.include $ROOT/cells/pocalis_ch.spice
* Range A. Needs the schematic (signoff sim ... --schematic), because it probes the output
* devices m5 and m6 of each conveyor by name. Prints the idle currents and, over the last five
* periods of a 100 nA peak-to-peak sine at 2.5 kHz, the lowest and highest current of each device.

.param load_length=13.59

* supplies and references
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
rmid mid vcm 10k
cmid vcm 0 10p
iref vdd iref 50n
rref vdd iref 1g
vrng rngdrive 0 0
rrng rngdrive rng 1k

* input current source, 100 Mohm and 1 pF, 100 nA peak to peak
isig 0 src dc 0 sin(0 50n 2500)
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
save vdd vcm iin iout xdut.p xdut.x2 xdut.q @m.xdut.xcc1.xm5.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcc1.xm6.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdut.xcc2.xm5.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcc2.xm6.msky130_fd_pr__nfet_01v8_lvt[id]

* idle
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
let i5_1_idle_na = abs(@m.xdut.xcc1.xm5.msky130_fd_pr__pfet_01v8_lvt[id])*1e9
let i6_1_idle_na = abs(@m.xdut.xcc1.xm6.msky130_fd_pr__nfet_01v8_lvt[id])*1e9
let i5_2_idle_na = abs(@m.xdut.xcc2.xm5.msky130_fd_pr__pfet_01v8_lvt[id])*1e9
let i6_2_idle_na = abs(@m.xdut.xcc2.xm6.msky130_fd_pr__nfet_01v8_lvt[id])*1e9
print i5_1_idle_na i6_1_idle_na i5_2_idle_na i6_2_idle_na

* over the signal, after five periods to settle
tran 1u 4m 0 0.5u
let i5_1 = abs(@m.xdut.xcc1.xm5.msky130_fd_pr__pfet_01v8_lvt[id])*1e9
let i6_1 = abs(@m.xdut.xcc1.xm6.msky130_fd_pr__nfet_01v8_lvt[id])*1e9
let i5_2 = abs(@m.xdut.xcc2.xm5.msky130_fd_pr__pfet_01v8_lvt[id])*1e9
let i6_2 = abs(@m.xdut.xcc2.xm6.msky130_fd_pr__nfet_01v8_lvt[id])*1e9
foreach name i5_1 i6_1 i5_2 i6_2
  let low = 0
  let high = 0
  meas tran low min {$name} from=2m to=4m
  meas tran high max {$name} from=2m to=4m
  if high le 0
    echo "error: no output current over the signal"
    quit 1
  end
  let {$name}_min_na = low
  let {$name}_max_na = high
  print {$name}_min_na {$name}_max_na
end
.endc
.end
