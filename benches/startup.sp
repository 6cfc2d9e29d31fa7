pocalis_ch power-up from a supply ramp in both ranges
.include $ROOT/cells/pocalis_ch.spice

.param load_length=13.59
.param range_level=0
.param ramp=10u

* supplies and references, ramped from zero
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vmid mid 0 pwl(0 0 {ramp} {vdd/2})
rmid mid vcm 10k
cmid vcm 0 10p
iref vdd iref pwl(0 0 {ramp} 50n)
rref vdd iref 1g
vrng rngdrive 0 pwl(0 0 1u {range_level*vdig})
rrng rngdrive rng 1k

* idle input, 100 Mohm and 1 pF
isig 0 src dc 0
rsrc src vcm 100meg
csrc src vcm 1p
vin src iin 0

xdut vdd 0 vcm iref iin iout rng pocalis_ch

* load, 100 kohm res_xhigh_po and 1 pF to vcm
vout iout load 0
xload load vcm 0 sky130_fd_pr__res_xhigh_po w=0.35 l={load_length*xhigh_tcf}
cload load vcm 1p

.control
set num_threads=1
save vdd#branch xdut.p xdut.q xdut.x2 iin iout xdut.xcap.sw vdd
set worst = 0

* the run starts from zero volts everywhere, so no operating point is computed
foreach level 0 1
  alterparam range_level=$level
  reset
  * gear integration: trapezoidal rings on the supply current of the capacitors tied to vdd,
  * which reads as an unsettled supply current to the end of the run
  option method=gear
  * steps of at most 1 us: with 2 us, a Newton step at tt, vdd = 0.28 V, put the segments of a
  * battery resistor at some 30 kV, where the res_xhigh_po body expression folds back to a
  * negative resistance, and the run stayed in that false state, feeding 58 uA into vdd
  tran 1u 5m 0 1u uic

  * settled once the supply current is within 1% and p, q within 2 mV of their end values
  let n = length(time)
  let isupply = -vdd#branch
  if isupply[n-1] le 0
    echo "error: no supply current at the end of the run"
    quit 1
  end
  let half = v(vdd)[n-1]/2
  let outside = (abs(v(xdut.p)[n-1]-half) gt half) + (abs(v(xdut.q)[n-1]-half) gt half)
  let outside = outside + (abs(v(xdut.x2)[n-1]-half) gt half) + (abs(v(iin)[n-1]-half) gt half)
  let outside = outside + (abs(v(iout)[n-1]-half) gt half)
  if outside > 0
    echo "error: the run ends with a net of the signal path outside the rails"
    quit 1
  end
  let ierror = abs(isupply/isupply[n-1] - 1)
  let perror = abs(v(xdut.p) - v(xdut.p)[n-1])
  let qerror = abs(v(xdut.q) - v(xdut.q)[n-1])
  let unsettled = (time gt 10u) and ((ierror gt 0.01) or (perror gt 2m) or (qerror gt 2m))
  let settle = vecmax(unsettled*time) - 10u
  if settle gt $worst
    set worst = "$&settle"
  end

  if $level = 0
    let gate = v(xdut.xcap.sw)
    let gate_high = 0
    meas tran gate_high max gate from=110u to=5m
    set gate_a = "$&gate_high"
  else
    let gate = v(vdd) - v(xdut.xcap.sw)
    let gate_low = 0
    meas tran gate_low max gate from=110u to=5m
    set gate_b = "$&gate_low"
  end
end

let settle_ms = $worst*1e3
let gate_a_mv = $gate_a*1e3
let gate_b_mv = $gate_b*1e3
print settle_ms
print gate_a_mv
print gate_b_mv
.endc
.end
