pocalis_ch range change A to B and back, driven by the range logic
.include $ROOT/cells/pocalis_ch.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param load_length=13.59

* supplies and references
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
rmid mid vcm 10k
cmid vcm 0 10p
iref vdd iref 50n
rref vdd iref 1g

* logic supply, clock, reset and range request
* The logic is clocked at 20 kHz instead of the product's 1 MHz. Every clock edge costs the
* whole channel about 20 time points, and at 1 MHz a run would take over two hours.
* benches/range_ctl_cosim.sv sets 40 settling cycles, so settling still lasts 2 ms.
.param tclk=50u
vdig digsup 0 {vdig}
rdig digsup vlogic 2
cdig vlogic 0 100p
vclk clkdrive 0 pulse(0 {vdig} {tclk/4} 3n 3n {tclk/2-3n} {tclk})
rclk clkdrive clk 200
cclk clk 0 10f
vrst rstdrive 0 pwl(0 0 2u 0 2.003u {vdig})
rrst rstdrive rst_n 1k
crst rst_n 0 10f
vreq reqdrive 0 pwl(0 0 0.2m 0 0.200003m {vdig} 4.2m {vdig} 4.200003m 0)
rreq reqdrive range_req 1k
creq range_req 0 10f

* range logic in Icarus
* The inputs switch at one threshold. With an unknown band, an edge sampled inside it reaches
* the logic as 0-x-1, which Verilog counts as two rising clock edges. ivlng hands over the
* reset state of time 0 at the first time step, so the log shows a warning of an impossible delay.
ain [clk rst_n range_req] [clk_d rst_n_d range_req_d] logic_in
.model logic_in adc_bridge(in_low={vdig/2} in_high={vdig/2} rise_delay=0.1n fall_delay=0.1n)
alogic [clk_d rst_n_d range_req_d] [rng_d settling_d] range_logic
.model range_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/range_ctl_cosim.vvp"] delay=0.4n
aout [rng_d settling_d] [rng_logic settling] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdig} out_undef={vdig/2} t_rise=0.2n t_fall=0.2n)

* settling into one gate input
csettling settling 0 2f

* output stage on the logic supply, then the line to the channel
xrngbuf rng_logic 0 0 vlogic vlogic rngbuf sky130_fd_sc_hd__buf_2
rrng rngbuf rng 1k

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
save xdut.p xdut.q xdut.xcap.sw vdd vlogic rng settling
tran 2u 8.2m 0 2u
let half = v(vlogic)[0]/2

* edges of rng at the channel's pin
let t_ab = 0
let t_ba = 0
meas tran t_ab when v(rng)=half rise=1
meas tran t_ba when v(rng)=half fall=1
if t_ab le 0.2m or t_ba le t_ab
  echo "error: rng did not change from A to B and back"
  quit 1
end

* end values of each range, taken over its last 0.1 ms
let end_b = t_ba - 0.1m
let p_b = 0
let q_b = 0
let p_a = 0
let q_a = 0
meas tran p_b avg v(xdut.p) from=$&end_b to=$&t_ba
meas tran q_b avg v(xdut.q) from=$&end_b to=$&t_ba
meas tran p_a avg v(xdut.p) from=8.1m to=8.2m
meas tran q_a avg v(xdut.q) from=8.1m to=8.2m
if p_b = 0 or q_b = 0 or p_a = 0 or q_a = 0
  echo "error: no end values of p and q"
  quit 1
end

* settled once p and q stay within 2 mV of the end value of their range
let in_b = (time gt t_ab) and (time lt t_ba)
let in_a = time gt t_ba
let off_b = in_b and ((abs(v(xdut.p) - p_b) gt 2m) or (abs(v(xdut.q) - q_b) gt 2m))
let off_a = in_a and ((abs(v(xdut.p) - p_a) gt 2m) or (abs(v(xdut.q) - q_a) gt 2m))
let settle_b = vecmax(off_b*time) - t_ab
let settle_a = vecmax(off_a*time) - t_ba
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
print step_settle_ms
print settling_ms

* waveforms for the datasheet, on a 2 us grid
linearize v(xdut.p) v(xdut.q) v(xdut.xcap.sw) v(rng) v(settling)
set wr_singlescale
set wr_vecnames
wrdata step.dat v(xdut.p) v(xdut.q) v(xdut.xcap.sw) v(rng) v(settling)
.endc
.end
