ccii operating point and small-signal figures with its output-conveyor loads
* One ccii as the output conveyor of the channel: y driven at vcm + y_offset,
* x into r2 and c2, z into the 100 kohm load. Each case prints rx_ohm,
* ro_x_mohm, ro_z_mohm, iy_na, alpha and iq_na.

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
vysense ydrive y 0 ac 0

xbias vdd 0 iref vbn vbnc vbp vbpc bias_tree
xdut vddc 0 y x x z vbn vbp rg rg ccii

* a second copy with its x loop closed for dc only, for ro of the x stage
xopen vdd 0 y xo xfo zo vbn vbp rgo rgo ccii
lxfo xfo xo 1e9
cxfo xfo 0 1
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

.control
set num_threads=1
save x y z xo vysense#branch vzsense#branch vcc#branch

foreach offset 0 0.105 -0.105
  alterparam y_offset=$offset
  reset
  op
  let iy_na = -vysense#branch*1e9
  let iq_na = -vcc#branch*1e9
  let vx_offset_mv = (v(x) - v(y))*1000
  echo "case y_offset=$offset"
  print iy_na iq_na vx_offset_mv

  * rx and current gain
  alter ix ac = 1
  ac lin 1 1k 1k
  let rx_ohm = mag(v(x))
  let alpha = mag(vzsense#branch)
  print rx_ohm alpha

  * z output resistance
  alter ix ac = 0
  alter vzsense ac = 1
  ac lin 1 100 100
  let ro_z_mohm = 1/mag(vzsense#branch)/1e6
  print ro_z_mohm

  * x output resistance, loop open for ac and x unloaded
  alter vzsense ac = 0
  alter ixo ac = 1
  ac lin 1 100 100
  let ro_x_mohm = mag(v(xo))/1e6
  alter ixo ac = 0
  print ro_x_mohm
end
.endc
.end
