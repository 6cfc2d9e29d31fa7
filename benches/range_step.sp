pocalis_ch range change A to B and back under a tone, driven by the range logic
.include $ROOT/cells/pocalis_ch.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param load_length=13.59

* The tone sits at the geometric mean of the two centre frequencies, where both ranges pass
* it at the same gain (0.5 dB below the peak) and 39 deg apart in phase. The output keeps
* its amplitude over a change, and only the settling of the states shows in the difference.
.param tone=1768
.param amplitude=50n

* The driven channel (xdut) is compared with two copies held in range A (xhold_a) and range B
* (xhold_b), each with its own fixture so that no signal passes between them through vcm.
* The copies share no mismatch draw, so the bench runs without mismatch samples.

* supplies and references
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
rmid mid vcm 10k
cmid vcm 0 10p
iref vdd iref 50n
rref vdd iref 1g
rmid_a mid vcm_a 10k
cmid_a vcm_a 0 10p
iref_a vdd iref_a 50n
rref_a vdd iref_a 1g
rmid_b mid vcm_b 10k
cmid_b vcm_b 0 10p
iref_b vdd iref_b 50n
rref_b vdd iref_b 1g

* logic supply, reset and range request
vdig digsup 0 {vdig}
rdig digsup vlogic 2
cdig vlogic 0 100p
vrst rstdrive 0 pwl(0 0 2u 0 2.003u {vdig})
rrst rstdrive rst_n 1k
crst rst_n 0 10f
vreq reqdrive 0 pwl(0 0 1m 0 1.000003m {vdig} 4.6m {vdig} 4.600003m 0)
rreq reqdrive range_req 1k
creq range_req 0 10f

* range logic in Icarus, clocked at 1 MHz inside benches/range_ctl_cosim.sv
* The inputs switch at one threshold. ivlng hands over the reset state of time 0 at the first
* time step, so the log shows a warning of an impossible delay.
ain [rst_n range_req] [rst_n_d range_req_d] logic_in
.model logic_in adc_bridge(in_low={vdig/2} in_high={vdig/2} rise_delay=0.1n fall_delay=0.1n)
alogic [rst_n_d range_req_d] [rng_d settling_d] range_logic
.model range_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/range_ctl_cosim.vvp"] delay=0.4n
aout [rng_d settling_d] [rng_logic settling] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdig} out_undef={vdig/2} t_rise=0.2n t_fall=0.2n)

* settling into one gate input
csettling settling 0 2f

* Time points at the logic's four output edges (1 MHz clock edges at 0.5 us past each
* microsecond), with two more before each so that the step into an edge is short. ivlng cannot
* step Icarus back, and an output found inside an analog step that ngspice then shortened gave
* a time reversal error at slow.
.param e1=1.0025m e2=3.0025m e3=4.6025m e4=6.6025m
vmark mark 0 pwl(0 0 {e1-2u} 0 {e1-0.2u} 0 {e1} 0 {e2-2u} 0 {e2-0.2u} 0 {e2} 0
+ {e3-2u} 0 {e3-0.2u} 0 {e3} 0 {e4-2u} 0 {e4-0.2u} 0 {e4} 0 8.2m 0)
rmark mark 0 1k

* output stage on the logic supply, then the line to the channel
xrngbuf rng_logic 0 0 vlogic vlogic rngbuf sky130_fd_sc_hd__buf_2
rrng rngbuf rng 1k

* held ranges, through the same 1 kohm
rrng_a rng_a 0 1k
rrng_b rng_b vlogic 1k

* tone into each channel, 100 Mohm and 1 pF
isig 0 src dc 0 sin(0 {amplitude} {tone})
rsrc src vcm 100meg
csrc src vcm 1p
vin src iin 0
isig_a 0 src_a dc 0 sin(0 {amplitude} {tone})
rsrc_a src_a vcm_a 100meg
csrc_a src_a vcm_a 1p
vin_a src_a iin_a 0
isig_b 0 src_b dc 0 sin(0 {amplitude} {tone})
rsrc_b src_b vcm_b 100meg
csrc_b src_b vcm_b 1p
vin_b src_b iin_b 0

xdut vdd 0 vcm iref iin iout rng pocalis_ch
xhold_a vdd 0 vcm_a iref_a iin_a iout_a rng_a pocalis_ch
xhold_b vdd 0 vcm_b iref_b iin_b iout_b rng_b pocalis_ch

* The res_xhigh_po body's expression can run away in the first plain Newton steps, so the
* operating point starts with gmin stepping, from mid-rail on the signal nets and
* on the joints of the rnet segments, where one sample at ss, 0 C, 0.45 V, low passives ran away.
.option noopiter
.nodeset v(xdut.p)={vdd/2} v(xdut.x2)={vdd/2} v(xdut.q)={vdd/2} v(iin)={vdd/2}
.nodeset v(xdut.xres.r1_1)={vdd/2} v(xdut.xres.r1_2)={vdd/2} v(xdut.xres.r1_3)={vdd/2} v(xdut.xres.r2_1)={vdd/2} v(xdut.xres.r2_2)={vdd/2} v(xdut.xres.r2_3)={vdd/2}
.nodeset v(xhold_a.p)={vdd/2} v(xhold_a.x2)={vdd/2} v(xhold_a.q)={vdd/2} v(iin_a)={vdd/2}
.nodeset v(xhold_a.xres.r1_1)={vdd/2} v(xhold_a.xres.r1_2)={vdd/2} v(xhold_a.xres.r1_3)={vdd/2} v(xhold_a.xres.r2_1)={vdd/2} v(xhold_a.xres.r2_2)={vdd/2} v(xhold_a.xres.r2_3)={vdd/2}
.nodeset v(xhold_b.p)={vdd/2} v(xhold_b.x2)={vdd/2} v(xhold_b.q)={vdd/2} v(iin_b)={vdd/2}
.nodeset v(xhold_b.xres.r1_1)={vdd/2} v(xhold_b.xres.r1_2)={vdd/2} v(xhold_b.xres.r1_3)={vdd/2} v(xhold_b.xres.r2_1)={vdd/2} v(xhold_b.xres.r2_2)={vdd/2} v(xhold_b.xres.r2_3)={vdd/2}

* loads, 100 kohm res_xhigh_po and 1 pF to vcm
vout iout load 0
xload load vcm 0 sky130_fd_pr__res_xhigh_po w=0.35 l={load_length*xhigh_tcf}
cload load vcm 1p
vout_a iout_a load_a 0
xload_a load_a vcm_a 0 sky130_fd_pr__res_xhigh_po w=0.35 l={load_length*xhigh_tcf}
cload_a load_a vcm_a 1p
vout_b iout_b load_b 0
xload_b load_b vcm_b 0 sky130_fd_pr__res_xhigh_po w=0.35 l={load_length*xhigh_tcf}
cload_b load_b vcm_b 1p

.control
set num_threads=1
save vout#branch vout_a#branch vout_b#branch xdut.xcap.sw vdd vlogic rng settling
tran 2u 8.2m 0 2u
let half = v(vlogic)[0]/2

* edges of rng at the channel's pin
let t_ab = 0
let t_ba = 0
meas tran t_ab when v(rng)=half rise=1
meas tran t_ba when v(rng)=half fall=1
if t_ab le 0.5m or t_ba le t_ab
  echo "error: rng did not change from A to B and back"
  quit 1
end

* output amplitude of each held copy over the last millisecond of its window
let end_b = t_ba - 1m
let top_b = 0
let bottom_b = 0
let top_a = 0
let bottom_a = 0
meas tran top_b max vout_b#branch from=$&end_b to=$&t_ba
meas tran bottom_b min vout_b#branch from=$&end_b to=$&t_ba
meas tran top_a max vout_a#branch from=7.2m to=8.2m
meas tran bottom_a min vout_a#branch from=7.2m to=8.2m
let out_b = (top_b - bottom_b)/2
let out_a = (top_a - bottom_a)/2
if out_b lt 5n or out_a lt 5n
  echo "error: no output tone in a held copy"
  quit 1
end

* Before the first change the driven channel and the copy held in A are in the same range,
* so their difference is the floor of the comparison and must lie well below 1%.
let diff_a = abs(vout#branch - vout_a#branch)
let diff_b = abs(vout#branch - vout_b#branch)
let floor = 1
let from_floor = 0.5m
meas tran floor max diff_a from=$&from_floor to=$&t_ab
let floor_pct = 100*floor/out_a
if floor_pct ge 0.2
  echo "error: before the change the driven channel is off the copy held in A by more than 0.2% of the output"
  print floor_pct
  quit 1
end

* The change must move the output away from the copy held in the new range, or the settling
* below has nothing to measure.
let moved_b = 0
let moved_a = 0
meas tran moved_b max diff_b from=$&from_floor to=$&t_ab
meas tran moved_a max diff_a from=$&t_ab to=$&t_ba
if moved_b lt 0.05*out_b or moved_a lt 0.05*out_a
  echo "error: the two ranges give the same output, so no settling can be seen"
  quit 1
end

* settled once the difference from the copy held in the new range stays within 1% of its amplitude
let in_b = (time gt t_ab) and (time lt t_ba)
let in_a = time gt t_ba
let off_b = in_b and (diff_b gt 0.01*out_b)
let off_a = in_a and (diff_a gt 0.01*out_a)
let settle_ab = vecmax(off_b*time) - t_ab
let settle_ba = vecmax(off_a*time) - t_ba
if settle_ab le 0 or settle_ba le 0
  echo "error: the output met the held copy at the change itself"
  quit 1
end
let step_settle_ms = settle_ab
if settle_ba gt step_settle_ms
  let step_settle_ms = settle_ba
end
let step_settle_ms = step_settle_ms*1e3
let settle_ab_ms = settle_ab*1e3
let settle_ba_ms = settle_ba*1e3

* gate levels over the last millisecond of each range
let gate_drop = 0
let gate_high = 0
let drop = v(vdd) - v(xdut.xcap.sw)
let last_b = t_ba - 1m
meas tran gate_drop max drop from=$&last_b to=$&t_ba
meas tran gate_high max v(xdut.xcap.sw) from=7.2m to=8.2m
let gate_b_mv = gate_drop*1e3
let gate_a_mv = gate_high*1e3

* settling held by the logic after each change of rng
let after_ab = t_ab + 1u
let after_ba = t_ba + 1u
let held_ab = 0
let held_ba = 0
let release_ab = 0
let release_ba = 0
meas tran held_ab find v(settling) at=$&after_ab
meas tran held_ba find v(settling) at=$&after_ba
meas tran release_ab when v(settling)=half fall=1 td=$&t_ab
meas tran release_ba when v(settling)=half fall=1 td=$&t_ba
if held_ab lt half or held_ba lt half or release_ab le t_ab or release_ba le t_ba
  echo "error: settling was not asserted and released after each change of rng"
  quit 1
end
let settling_ms = release_ab - t_ab
if release_ba - t_ba gt settling_ms
  let settling_ms = release_ba - t_ba
end
let settling_ms = settling_ms*1e3

print gate_b_mv
print gate_a_mv
print floor_pct
print settle_ab_ms
print settle_ba_ms
print step_settle_ms
print settling_ms

* waveforms for the datasheet, on a 2 us grid
let iout = vout#branch
let iout_a = vout_a#branch
let iout_b = vout_b#branch
linearize iout iout_a iout_b v(xdut.xcap.sw) v(rng) v(settling)
set wr_singlescale
set wr_vecnames
wrdata step.dat iout iout_a iout_b v(xdut.xcap.sw) v(rng) v(settling)
.endc
.end
