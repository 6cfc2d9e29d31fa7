pocalis_ch range B sine at f0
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

* input current source, 100 Mohm and 1 pF, 100 nA peak to peak unless in_pp is given
.param in_pp=100n
isig 0 src dc 0 ac 1 sin(0 {in_pp/2} 1250)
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
save vdd vcm iin iout xdut.p xdut.x2 xdut.q vin#branch vout#branch

* f0 from the two points 0.5 dB below the peak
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
let hdb = db(vout#branch/vin#branch)
let ac_peak = 0
let f_low = 0
let f_high = 0
meas ac ac_peak max hdb
let level = ac_peak - 0.5
meas ac f_low when hdb=$&level rise=1
meas ac f_high when hdb=$&level fall=1
if ac_peak = 0 or f_low <= 0 or f_high <= f_low
  echo "error: no f0 from the ac sweep"
  quit 1
end
let freq = sqrt(f_low*f_high)

* five periods to settle, then ten for the spectrum
let period = 1/freq
let settle = 5*period
let tstep = period/400
* a little over 15 periods, because tstep and tstop pass through six printed digits
let tstop = 15.01*period
let tmax = period/800
print freq > stim.dat
print settle >> stim.dat
let sine = @isig[sin]
let amplitude = sine[1]
alter @isig[sin] = [ 0 $&amplitude $&freq ]
tran $&tstep $&tstop 0 $&tmax

linearize vin#branch vout#branch
let iin = vin#branch
let iout = vout#branch
set wr_singlescale
set wr_vecnames
wrdata tran.dat iin iout
.endc
.end
