pocalis_ch range change A to B and back
.include $ROOT/cells/pocalis_ch.spice

.param load_length=13.59

* supplies and references
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
rmid mid vcm 10k
cmid vcm 0 10p
iref vdd iref 50n
rref vdd iref 1g
vrng rngdrive 0 pwl(0 0 0.2m 0 0.201m {vdig} 4.2m {vdig} 4.201m 0)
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
save xdut.p xdut.q xdut.xcap.sw vdd
tran 2u 8.2m 0 2u

* end values of each range, taken over its last 0.1 ms
let p_b = 0
let q_b = 0
let p_a = 0
let q_a = 0
meas tran p_b avg v(xdut.p) from=4.1m to=4.2m
meas tran q_b avg v(xdut.q) from=4.1m to=4.2m
meas tran p_a avg v(xdut.p) from=8.1m to=8.2m
meas tran q_a avg v(xdut.q) from=8.1m to=8.2m
if p_b = 0 or q_b = 0 or p_a = 0 or q_a = 0
  echo "error: no end values of p and q"
  quit 1
end

* settled once p and q stay within 2 mV of the end value of their range
let in_b = (time gt 0.2m) and (time lt 4.2m)
let in_a = time gt 4.2m
let off_b = in_b and ((abs(v(xdut.p) - p_b) gt 2m) or (abs(v(xdut.q) - q_b) gt 2m))
let off_a = in_a and ((abs(v(xdut.p) - p_a) gt 2m) or (abs(v(xdut.q) - q_a) gt 2m))
let settle_b = vecmax(off_b*time) - 0.2m
let settle_a = vecmax(off_a*time) - 4.2m
let step_settle_ms = 0
if settle_b gt step_settle_ms
  let step_settle_ms = settle_b
end
if settle_a gt step_settle_ms
  let step_settle_ms = settle_a
end
let step_settle_ms = step_settle_ms*1e3

* gate levels over the last millisecond of each range
let gate_drop = 0
let gate_high = 0
let drop = v(vdd) - v(xdut.xcap.sw)
meas tran gate_drop max drop from=3.2m to=4.2m
meas tran gate_high max v(xdut.xcap.sw) from=7.2m to=8.2m
let gate_b_mv = gate_drop*1e3
let gate_a_mv = gate_high*1e3
print gate_b_mv
print gate_a_mv
print step_settle_ms
.endc
.end
