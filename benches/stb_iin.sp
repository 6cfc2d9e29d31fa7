pocalis_ch x-loop stability of both conveyors with the level set by a dc current through iin
* The channel is built here from its leaf cells, because the top cell joins x and xf of each
* conveyor. Each x loop is opened by a zero-volt source vl<loop> from xf to x and a current
* source il<loop> into x (Tian's double injection), T = (tv*ti - 1)/(tv + ti + 2).
* The input conveyor's x stage carries the dc input current, and p sits at r1 times it.

.param load_length=13.59
.param range_level=0
.param iin_current=0

* supplies and references
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
rmid mid vcm 10k
cmid vcm 0 10p
iref vdd iref 50n
rref vdd iref 1g
vrng rngdrive 0 {range_level*vdig}
rrng rngdrive rng 1k

* input current source, 100 Mohm and 1 pF, carrying the held level into iin
isig 0 dl1 dc {iin_current}
rsrc dl1 vcm 100meg
csrc dl1 vcm 1p

* channel from its leaf cells
xbias vdd 0 iref vbn vbnc vbp vbpc bias_tree
xcc1 vdd 0 vcm dl1 sl1 p vbn vbp rg1 rg1 rgp1 rgp1 cq1 cq1 ccii tcf={xhigh_tcf}
xcc2 vdd 0 p dl2 sl2 iout vbn vbp rg2 rg2 rgp2 rgp2 cq2 cq2 ccii tcf={xhigh_tcf}
xres vcm p dl2 q 0 rnet
xcap vdd 0 p q rng capbank

* The res_xhigh_po body's expression can run away in the first plain Newton steps, so the
* operating point starts with gmin stepping, from mid-rail on the signal nets and
* on the joints of the rnet segments.
.option noopiter
.nodeset v(p)={vdd/2} v(dl2)={vdd/2} v(q)={vdd/2} v(dl1)={vdd/2}
.nodeset v(xres.r1_1)={vdd/2} v(xres.r1_2)={vdd/2} v(xres.r1_3)={vdd/2} v(xres.r2_1)={vdd/2} v(xres.r2_2)={vdd/2} v(xres.r2_3)={vdd/2}

* loop joints
vl1 sl1 dl1 dc 0 ac 0
il1 0 dl1 dc 0 ac 0
vl2 sl2 dl2 dc 0 ac 0
il2 0 dl2 dc 0 ac 0

* load, 100 kohm res_xhigh_po and 1 pF to vcm
vout iout load 0
xload load vcm 0 sky130_fd_pr__res_xhigh_po w=0.35 l={load_length*xhigh_tcf}
cload load vcm 1p

.control
set num_threads=1
save vdd iout q p vcm sl1 dl1 sl2 dl2 vl1#branch vl2#branch

foreach level 0 1
  alterparam range_level=$level

  * the test signal's peaks, 100 nA pp, and levels between
  foreach current 50n 40n 30n 0 -30n -40n -50n
    alterparam iin_current=$current
    reset
    op
    * The body model also has false operating points with nets tens of volts outside the rails.
    * Such a point is solved once more in finer gmin steps, and the run stops if it stays outside.
    let half = v(vdd)/2
    let outside = (abs(v(vcm)-half) gt half) + (abs(v(dl1)-half) gt half) + (abs(v(iout)-half) gt half)
    let outside = outside + (abs(v(p)-half) gt half) + (abs(v(dl2)-half) gt half) + (abs(v(q)-half) gt half)
    if outside > 0
      echo "note: operating point outside the rails, solved again with gminfactor = 3"
      option gminfactor=3
      op
      let half = v(vdd)/2
      let outside = (abs(v(vcm)-half) gt half) + (abs(v(dl1)-half) gt half) + (abs(v(iout)-half) gt half)
      let outside = outside + (abs(v(p)-half) gt half) + (abs(v(dl2)-half) gt half) + (abs(v(q)-half) gt half)
      if outside > 0
        echo "error: no operating point inside the rails"
        quit 1
      end
    end
    let vp_mv = (v(p) - v(vcm))*1000
    echo "case range_level=$level iin_current=$current"
    print vp_mv

    foreach loop 1 2
      alter vl{$loop} ac = 1
      ac dec 20 10 10meg
      let sense = v(sl{$loop})
      let driven = v(dl{$loop})
      set vrun = $curplot
      alter vl{$loop} ac = 0
      alter il{$loop} ac = 1
      ac dec 20 10 10meg
      let branch = vl{$loop}#branch
      alter il{$loop} ac = 0

      let tv = -{$vrun}.driven/{$vrun}.sense
      let ti = (1 + branch)/(-branch)
      let loop_gain = (tv*ti - 1)/(tv + ti + 2)
      let loop_mag = mag(loop_gain)
      let loop_phase = 180/pi*cph(loop_gain)
      if loop_mag[0] <= 1
        echo "error: x loop $loop has no gain at 10 Hz, the conveyor does not follow in this case"
        set dead_x_loop = 1
      else
        * The margin is the smallest over every fall through unity gain, because a peak of the
        * loop gain above the first crossing can cross again with less phase. Each fall is
        * interpolated in log f between the two points around it.
        let freq = real(frequency)
        let points = length(loop_mag)
        let pm_min = 1000
        let ugf_min = 0
        let index = 1
        while index < points
          let below = loop_mag[index]
          let above = loop_mag[index-1]
          if above > 1
            if below <= 1
              let share = log(above)/(log(above) - log(below))
              let phase_low = loop_phase[index-1]
              let phase_high = loop_phase[index]
              let margin = 180 + phase_low + share*(phase_high - phase_low)
              if margin < pm_min
                let pm_min = margin
                let ugf_min = freq[index-1]*(freq[index]/freq[index-1])^share/1000
              end
            end
          end
          let index = index + 1
        end
        if ugf_min <= 0
          echo "error: loop $loop never falls through unity gain"
          quit 1
        end
        let pm{$loop}_deg = pm_min
        let ugf{$loop}_khz = ugf_min
        print pm{$loop}_deg ugf{$loop}_khz

        * gain margin at the first fall of the phase through -180 deg, recorded
        let gm_found = 0
        let index = 1
        while index < points
          if gm_found = 0
            let phase_before = 180 + loop_phase[index-1]
            let phase_after = 180 + loop_phase[index]
            if phase_before > 0
              if phase_after <= 0
                let share = phase_before/(phase_before - phase_after)
                let gain_before = db(loop_mag[index-1])
                let gain_after = db(loop_mag[index])
                let gm{$loop}_db = -(gain_before + share*(gain_after - gain_before))
                let gm_found = 1
              end
            end
          end
          let index = index + 1
        end
        if gm_found = 1
          print gm{$loop}_db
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
