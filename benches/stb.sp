pocalis_ch loop stability, x loops and rail regulators of both conveyors
* The channel is built here from its leaf cells, because the top cell ties
* each conveyor's x to xf and rg to rgf. Each of those four joints is opened
* by a zero-volt source in series and a current source into the driven side
* (Tian's double injection). Loop gain T = (tv*ti - 1)/(tv + ti + 2).

.param load_length=13.59
.param range_level=0
.param p_offset=0

* supplies and references
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
rmid mid vcm 10k
cmid vcm 0 10p
iref vdd iref 50n
rref vdd iref 1g
vrng rngdrive 0 {range_level*vdig}
rrng rngdrive rng 1k

* input current source, 100 Mohm and 1 pF
isig 0 iin dc 0
rsrc iin vcm 100meg
csrc iin vcm 1p

* p moved by a dc current through r1 for the offset cases
ioff 0 poff dc {p_offset/(2e6*xhigh_tcf)}
roff poff 0 1g
voff poff p 0

* channel from its leaf cells
xbias vdd 0 iref vbn vbnc vbp vbpc bias_tree
xcc1 vdd 0 vcm iin xf1 p vbn vbp rg1 rgf1 ccii
xcc2 vdd 0 p x2 xf2 iout vbn vbp rg2 rgf2 ccii
xres vcm p x2 q 0 rnet
xcap vdd 0 p q rng capbank

* the resistor body's expression can run away in the first Newton steps,
* so the operating point starts from mid-rail on the signal nets
.nodeset v(p)={vdd/2} v(x2)={vdd/2} v(q)={vdd/2} v(iin)={vdd/2}

* loop joints: vX from the sensing side to the driven side, iX into the driven side
vx1 xf1 iin dc 0 ac 0
ix1 0 iin dc 0 ac 0
vx2 xf2 x2 dc 0 ac 0
ix2 0 x2 dc 0 ac 0
vr1 rgf1 rg1 dc 0 ac 0
ir1 0 rg1 dc 0 ac 0
vr2 rgf2 rg2 dc 0 ac 0
ir2 0 rg2 dc 0 ac 0

* load, 100 kohm res_xhigh_po and 1 pF to vcm
vout iout load 0
xload load vcm 0 sky130_fd_pr__res_xhigh_po w=0.35 l={load_length*xhigh_tcf}
cload load vcm 1p

.control
set num_threads=1
save iin xf1 x2 xf2 rg1 rgf1 rg2 rgf2 p vx1#branch vx2#branch vr1#branch vr2#branch

* loops 1 to 4: x1, x2, regulator 1, regulator 2
* each is a voltage injection run followed by a current injection run
foreach level 0 1
  foreach offset 0 0.105 -0.105
    alterparam range_level=$level
    alterparam p_offset=$offset
    reset
    op
    let vp_mv = (v(p) - v(vcm))*1000
    echo "case range_level=$level p_offset=$offset"
    print vp_mv

    foreach loop 1 2 3 4
      if $loop = 1
        alter vx1 ac = 1
        ac dec 20 10 100meg
        let sense = v(xf1)
        let driven = v(iin)
        set vrun = $curplot
        alter vx1 ac = 0
        alter ix1 ac = 1
        ac dec 20 10 100meg
        let branch = vx1#branch
        alter ix1 ac = 0
      end
      if $loop = 2
        alter vx2 ac = 1
        ac dec 20 10 100meg
        let sense = v(xf2)
        let driven = v(x2)
        set vrun = $curplot
        alter vx2 ac = 0
        alter ix2 ac = 1
        ac dec 20 10 100meg
        let branch = vx2#branch
        alter ix2 ac = 0
      end
      if $loop = 3
        alter vr1 ac = 1
        ac dec 20 10 100meg
        let sense = v(rgf1)
        let driven = v(rg1)
        set vrun = $curplot
        alter vr1 ac = 0
        alter ir1 ac = 1
        ac dec 20 10 100meg
        let branch = vr1#branch
        alter ir1 ac = 0
      end
      if $loop = 4
        alter vr2 ac = 1
        ac dec 20 10 100meg
        let sense = v(rgf2)
        let driven = v(rg2)
        set vrun = $curplot
        alter vr2 ac = 0
        alter ir2 ac = 1
        ac dec 20 10 100meg
        let branch = vr2#branch
        alter ir2 ac = 0
      end

      let tv = -{$vrun}.driven/{$vrun}.sense
      let ti = (1 + branch)/(-branch)
      let loop_gain = (tv*ti - 1)/(tv + ti + 2)
      let loop_mag = mag(loop_gain)
      let loop_phase = 180/pi*cph(loop_gain)
      if loop_mag[0] <= 1
        if $loop > 2
          echo "note: regulator $loop is out of regulation in this case, its loop gain is below 1 at 10 Hz"
        else
          echo "error: x loop $loop has no gain at 10 Hz, the conveyor does not follow in this case"
          set dead_x_loop = 1
        end
      else
        let fu = 0
        let phase_u = 0
        meas ac fu when loop_mag=1 fall=1
        meas ac phase_u find loop_phase when loop_mag=1 fall=1
        if fu <= 0
          echo "error: loop $loop never falls through unity gain"
          quit 1
        end
        let pm = 180 + phase_u
        let ugf_khz = fu/1000
        if $loop = 1
          let pm1_deg = pm
          let ugf1_khz = ugf_khz
          print pm1_deg ugf1_khz
        end
        if $loop = 2
          let pm2_deg = pm
          let ugf2_khz = ugf_khz
          print pm2_deg ugf2_khz
        end
        if $loop = 3
          let pmr1_deg = pm
          let ugfr1_khz = ugf_khz
          print pmr1_deg ugfr1_khz
        end
        if $loop = 4
          let pmr2_deg = pm
          let ugfr2_khz = ugf_khz
          print pmr2_deg ugfr2_khz
        end
      end
      destroy $vrun
      destroy $curplot
    end
  end
end

* a dead x loop voids the run once every case has been printed
if $?dead_x_loop
  quit 1
end
.endc
.end
