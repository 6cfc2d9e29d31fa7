pocalis_ch range A output noise current
.include $ROOT/cells/pocalis_ch.spice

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
* the kit's res_xhigh_po is silent in .noise, so the load adds nothing here. A real
* 100 kohm load would add 0.41 pA/rtHz, 36 pA rms at the output over the band.
vout iout load 0
xload load vcm 0 sky130_fd_pr__res_xhigh_po w=0.35 l={load_length*xhigh_tcf}
cload load vcm 1p

* thermal noise of r1 and r2
* ngspice treats the res_xhigh_po body as a noiseless expression resistor. Each plain
* resistor below takes the value of its drawn resistor and is shorted by a sense source,
* and its noise current is injected across r1 (p to vcm) or r2 (x2 to q).
rnoise1 noise1 0 2meg
vnoise1 noise1 0 0
fnoise1 xdut.p vcm vnoise1 1
rnoise2 noise2 0 2meg
vnoise2 noise2 0 0
fnoise2 xdut.x2 xdut.q vnoise2 1

* drawn resistors, measured on their own copy
vr1 rp 0 {vdd/2+1m}
vr2 rx2 0 {vdd/2+1m}
xrnet mid rp rx2 mid 0 rnet

.control
set num_threads=1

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
let r1 = 1m/(-vr1#branch)
let r2 = 1m/(-vr2#branch)
if r1 le 0 or r2 le 0
  echo "error: drawn resistors measured zero or negative"
  quit 1
end
alter rnoise1 $&r1
alter rnoise2 $&r2

* passband gain and load impedance on the noise grid
ac dec 50 300 8k
let gain = vecmax(mag(vout#branch/vin#branch))
let zload = mag(v(load) - v(vcm))/mag(vout#branch)

* noise current in the load, integrated over the band
noise v(load,vcm) isig dec 50 300 8k
setplot noise1
let density = (onoise_spectrum/ac1.zload)^2
wrdata noise.dat sqrt(density)/mag(ac1.vout#branch/ac1.vin#branch)
let total = integ(density)
let n = length(total)
let in_rms = sqrt(total[n-1])
if in_rms le 0
  echo "error: no output noise"
  quit 1
end
let in_rms_na = in_rms/ac1.gain*1e9
print in_rms_na
.endc
.end
