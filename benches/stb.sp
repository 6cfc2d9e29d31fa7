pocalis_ch loop stability, x loops, rail regulators and class-ab bias loops of both conveyors
* The channel is built here from its leaf cells, because the top cell joins the two ends of
* each loop. Each loop is opened by a zero-volt source vl<loop> from its sensing side
* sl<loop> to its driven side dl<loop>, and a current source il<loop> into the driven side
* (Tian's double injection). Loop gain T = (tv*ti - 1)/(tv + ti + 2).
* Loops: 1 and 2 the x loops, r the n rail regulators, p the p rail regulators, ab the
* class-ab bias loops, each of the input (1) and output (2) conveyor.

.param load_length=13.59
.param range_level=0
.param p_current=0

* supplies and references
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
rmid mid vcm 10k
cmid vcm 0 10p
iref vdd iref 50n
rref vdd iref 1g
vrng rngdrive 0 {range_level*vdig}
rrng rngdrive rng 1k

* input current source, 100 Mohm and 1 pF, on x of the input conveyor
isig 0 dl1 dc 0
rsrc dl1 vcm 100meg
csrc dl1 vcm 1p

* dc current into p for the offset cases, set from the measured r1
ioff 0 poff dc {p_current}
roff poff 0 1g
voff poff p 0

* channel from its leaf cells
xbias vdd 0 iref vbn vbnc vbp vbpc bias_tree
xcc1 vdd 0 vcm dl1 sl1 p vbn vbp dlr1 slr1 dlp1 slp1 dlab1 slab1 ccii tcf={xhigh_tcf}
xcc2 vdd 0 p dl2 sl2 iout vbn vbp dlr2 slr2 dlp2 slp2 dlab2 slab2 ccii tcf={xhigh_tcf}
xres vcm p dl2 q 0 rnet
xcap vdd 0 p q rng capbank

* The res_xhigh_po body's expression can run away in the first plain Newton steps, so the
* operating point starts with gmin stepping, from mid-rail on the signal nets and
* on the joints of the rnet segments, where one sample at ss, 0 C, 0.45 V, low passives ran away.
.option noopiter
.nodeset v(p)={vdd/2} v(dl2)={vdd/2} v(q)={vdd/2} v(dl1)={vdd/2}
.nodeset v(xres.r1_1)={vdd/2} v(xres.r1_2)={vdd/2} v(xres.r1_3)={vdd/2} v(xres.r2_1)={vdd/2} v(xres.r2_2)={vdd/2} v(xres.r2_3)={vdd/2}

* loop joints
vl1 sl1 dl1 dc 0 ac 0
il1 0 dl1 dc 0 ac 0
vl2 sl2 dl2 dc 0 ac 0
il2 0 dl2 dc 0 ac 0
vlr1 slr1 dlr1 dc 0 ac 0
ilr1 0 dlr1 dc 0 ac 0
vlr2 slr2 dlr2 dc 0 ac 0
ilr2 0 dlr2 dc 0 ac 0
vlp1 slp1 dlp1 dc 0 ac 0
ilp1 0 dlp1 dc 0 ac 0
vlp2 slp2 dlp2 dc 0 ac 0
ilp2 0 dlp2 dc 0 ac 0
vlab1 slab1 dlab1 dc 0 ac 0
ilab1 0 dlab1 dc 0 ac 0
vlab2 slab2 dlab2 dc 0 ac 0
ilab2 0 dlab2 dc 0 ac 0

* load, 100 kohm res_xhigh_po and 1 pF to vcm
vout iout load 0
xload load vcm 0 sky130_fd_pr__res_xhigh_po w=0.35 l={load_length*xhigh_tcf}
cload load vcm 1p

.control
set num_threads=1
save vdd iout q p vcm sl1 dl1 sl2 dl2 slr1 dlr1 slr2 dlr2 slp1 dlp1 slp2 dlp2 slab1 dlab1 slab2 dlab2
+ vl1#branch vl2#branch vlr1#branch vlr2#branch vlp1#branch vlp2#branch vlab1#branch vlab2#branch

foreach level 0 1
  alterparam range_level=$level

  * p offset: r1 from two operating points once a range, then the current that moves p by each
  * offset; every operating point starts with gmin stepping, so these two are not repeated
  alterparam p_current=0
  reset
  op
  let p_zero = v(p) - v(vcm)
  set p_zero_value = "$&p_zero"
  alterparam p_current=20n
  reset
  op
  let r1_meas = (v(p) - v(vcm) - $p_zero_value)/20n
  if r1_meas le 0
    echo "error: r1 measured zero or negative"
    quit 1
  end
  set r1_value = "$&r1_meas"

  foreach offset 0 0.105 -0.105 -0.075 -0.06 -0.03 0.03 0.06
    let p_set = ($offset - $p_zero_value)/$r1_value
    set p_set_value = "$&p_set"
    alterparam p_current=$p_set_value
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
    echo "case range_level=$level p_offset=$offset"
    print vp_mv

    set held1 = 0
    set held2 = 0
    foreach loop 1 2 r1 r2 p1 p2 ab1 ab2
      alter vl{$loop} ac = 1
      ac dec 20 10 100meg
      let sense = v(sl{$loop})
      let driven = v(dl{$loop})
      set vrun = $curplot
      alter vl{$loop} ac = 0
      alter il{$loop} ac = 1
      ac dec 20 10 100meg
      let branch = vl{$loop}#branch
      alter il{$loop} ac = 0

      let tv = -{$vrun}.driven/{$vrun}.sense
      let ti = (1 + branch)/(-branch)
      let loop_gain = (tv*ti - 1)/(tv + ti + 2)
      let loop_mag = mag(loop_gain)
      let loop_phase = 180/pi*cph(loop_gain)
      strcmp loop_is_x1 $loop 1
      strcmp loop_is_x2 $loop 2
      strcmp loop_is_rail1 $loop r1
      strcmp loop_is_rail1p $loop p1
      strcmp loop_is_rail2 $loop r2
      strcmp loop_is_rail2p $loop p2
      if loop_mag[0] <= 1
        if $loop_is_x1 = 0 or $loop_is_x2 = 0
          echo "error: x loop $loop has no gain at 10 Hz, the conveyor does not follow in this case"
          set dead_x_loop = 1
        else
          echo "note: loop $loop is out of regulation in this case, its loop gain is below 1 at 10 Hz"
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
        let pm{$loop}_deg = 180 + phase_u
        * A rail counts as holding its pair only with a loop gain above 2 at 10 Hz. The regulators
        * read 2.3 to 7 there, and an integrator wound up against its limit reads below 1.
        if loop_mag[0] > 2
          if $loop_is_rail1 = 0 or $loop_is_rail1p = 0
            set held1 = 1
          end
          if $loop_is_rail2 = 0 or $loop_is_rail2p = 0
            set held2 = 1
          end
        end
        let ugf{$loop}_khz = fu/1000
        print pm{$loop}_deg ugf{$loop}_khz
      end
      destroy $vrun
      destroy $curplot
    end

    * A conveyor whose rails both fail to regulate has no loop that holds its pair current,
    * so its rail rows get a figure that fails them.
    if $held1 = 0
      echo "note: neither rail regulator of conveyor 1 regulates in this case, so its rail rows read 0"
      let pmr1_deg = 0
      let pmp1_deg = 0
      print pmr1_deg pmp1_deg
    end
    if $held2 = 0
      echo "note: neither rail regulator of conveyor 2 regulates in this case, so its rail rows read 0"
      let pmr2_deg = 0
      let pmp2_deg = 0
      print pmr2_deg pmp2_deg
    end
  end
end

* a dead x loop voids the run once every case has been printed
if $?dead_x_loop
  quit 1
end
.endc
.end
