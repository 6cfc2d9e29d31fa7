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

* load, 100 kohm res_xhigh_po and 1 pF to vcm
vout iout load 0
xload load vcm 0 sky130_fd_pr__res_xhigh_po w=0.35 l={load_length*xhigh_tcf}
cload load vcm 1p

* drawn passives, measured on their own copies
vr1 rp 0 {vdd/2} ac 1
vr2 rx2 0 {vdd/2} ac 1
xrnet mid rp rx2 mid 0 rnet
vc1 cp 0 {vdd/2} ac 1
vc2 cq 0 {vdd/2} ac 1
xcapbank vdd 0 cp cq rng capbank

.control
set num_threads=1
save vin#branch vout#branch vr1#branch vr2#branch vc1#branch vc2#branch
op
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
let c1 = imag(-vc1#branch[0])/w
let c2 = imag(-vc2#branch[0])/w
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
