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

* the resistor body's expression can run away in the first Newton steps,
* so the operating point starts from mid-rail on the signal nets
.nodeset v(xdut.p)={vdd/2} v(xdut.x2)={vdd/2} v(xdut.q)={vdd/2} v(iin)={vdd/2}

* load, 100 kohm res_xhigh_po and 1 pF to vcm
vout iout load 0
xload load vcm 0 sky130_fd_pr__res_xhigh_po w=0.35 l={load_length*xhigh_tcf}
cload load vcm 1p

.control
set num_threads=1
save @m.xdut.xcc1.xm5.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcc1.xm6.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdut.xcc2.xm5.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcc2.xm6.msky130_fd_pr__nfet_01v8_lvt[id]

* idle
op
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
