# Characterises the real-number model at one corner and compares it with the transistors.
# Run by signoff in the project root, with the corner in the SIGNOFF_* variables.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model model_meas.tcl]

proc fail {message} {
    puts stderr "characterise: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![file readable $env($name)]} {
        fail "$name names no readable file: $env($name)"
    }
}
foreach tool {ngspice iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on the path"
    }
}
set folder [file normalize $env(SIGNOFF_DIR)]
file mkdir $folder
cd $folder
set header [file normalize $env(SIGNOFF_HEADER)]
set netlist [file normalize $env(SIGNOFF_NETLIST)]
set corner $env(SIGNOFF_CORNER)

# Admittances at p are taken at f_block. The conveyors' gains and x ports are fitted over the
# sweep, which spans the channel's band in both ranges.
set f_block 1000.0
set sweep "dec 20 100 20k"
set sample_hz 500e3

proc run_deck {name text} {
    global header netlist root
    set deck "$name.sp"
    set channel [open $deck w]
    puts -nonewline $channel [string map [list @HEADER@ $header @NETLIST@ $netlist @ROOT@ $root] $text]
    close $channel
    if {[catch {exec ngspice -b $deck > $name.log 2>@1} message]} {
        fail "ngspice $deck failed ($message), see [file join [pwd] $name.log]"
    }
    set log [meas::slurp $name.log]
    foreach line [split $log \n] {
        if {[regexp {^\s*(Error|error):} $line]} {
            fail "ngspice $deck: $line"
        }
    }
}

proc run_logged {log args} {
    if {[catch {exec {*}$args > $log 2>@1} message]} {
        fail "[lindex $args 0] failed ($message), see [file join [pwd] $log]"
    }
    set text [meas::slurp $log]
    if {[regexp -nocase -line {^.*(error|fatal).*$} $text line]} {
        fail "[lindex $args 0]: $line"
    }
}

# common fixture

set supplies {
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
rmid mid vcm 10k
cmid vcm 0 10p
iref vdd iref 50n
rref vdd iref 1g
}

# The res_xhigh_po body can run away or settle on a false point far outside the rails, so the
# operating point is checked and solved once more in finer gmin steps, as in the testbenches.
proc op_check {nets} {
    set terms [lmap net $nets {format "(abs(v(%s)-half) gt half)" $net}]
    set test "let outside = [join $terms { + }]"
    return [string map [list @TEST@ $test] {
let half = v(vdd)/2
@TEST@
if outside > 0
  echo "note: operating point outside the rails, solved again with gminfactor = 3"
  option gminfactor=3
  op
  let half = v(vdd)/2
  @TEST@
  if outside > 0
    echo "error: no operating point inside the rails"
    quit 1
  end
end
}]
}

# blocks

# R1 returns to the fixture's vcm, as in the channel, where the 10 kohm source of vcm adds to it.
# The input conveyor has its x fed from the source impedance and its z held at the idle level
# of p. The output conveyor has y driven at that level, x loaded with a copy of r2 and c2 and
# z with the channel's load, and beside it runs a copy with x open. The level of p comes from
# the input conveyor's z current into r1 at vcm.
set blocks [string cat {model blocks with their neighbours' bias
.include @HEADER@
.include @NETLIST@
.param load_length=13.59
.param vp_dc={vdd/2}
} $supplies {
xbias vdd 0 iref vbn vbnc vbp vbpc bias_tree

* input conveyor
isig 0 src dc 0 ac 0
rsrc src vcm 100meg
csrc src vcm 1p
vin src x1 0
xcc1 vdd 0 vcm x1 x1 z1 vbn vbp rgn1 rgn1 rgp1 rgp1 cq1 cq1 ccii tcf={xhigh_tcf}
vz1 z1 0 {vp_dc} ac 0

* output conveyor with r2 and c2
vp pdrive 0 dc {vp_dc} ac 0
vy2 pdrive y2 0
xcc2 vdd 0 y2 x2 x2 z2 vbn vbp rgn2 rgn2 rgp2 rgp2 cq2 cq2 ccii tcf={xhigh_tcf}
vx2 x2 x2load 0
xres2 vcm pdrive x2load q2 0 rnet
xcap2 vdd 0 pdrive q2 rng2 capbank
vrng2 rng2 0 0
vz2 z2 load2 0
xload2 load2 vcm 0 sky130_fd_pr__res_xhigh_po w=0.35 l={load_length*xhigh_tcf}
cload2 load2 vcm 1p

* output conveyor with x open
vy3 pdrive y3 0
xcc3 vdd 0 y3 x3 x3 z3 vbn vbp rgn3 rgn3 rgp3 rgp3 cq3 cq3 ccii tcf={xhigh_tcf}
vz3 z3 load3 0
xload3 load3 vcm 0 sky130_fd_pr__res_xhigh_po w=0.35 l={load_length*xhigh_tcf}
cload3 load3 vcm 1p

* passives
vr1 rp 0 {vdd/2} ac 0
vr2 rx2 0 {vdd/2} ac 0
xrnet vcm rp rx2 mid 0 rnet
vc1a cpa 0 {vdd/2} ac 0
vc2a cqa 0 {vdd/2} ac 0
xcapa vdd 0 cpa cqa rnga capbank
vrnga rnga 0 0
vc1b cpb 0 {vdd/2} ac 0
vc2b cqb 0 {vdd/2} ac 0
xcapb vdd 0 cpb cqb rngb capbank
vrngb rngb 0 {vdig}

.option noopiter
.nodeset v(x1)={vdd/2} v(x2)={vdd/2} v(x3)={vdd/2} v(q2)={vdd/2}
.nodeset v(xres2.r1_1)={vdd/2} v(xres2.r1_2)={vdd/2} v(xres2.r1_3)={vdd/2} v(xres2.r2_1)={vdd/2} v(xres2.r2_2)={vdd/2} v(xres2.r2_3)={vdd/2}
.nodeset v(xrnet.r1_1)={vdd/2} v(xrnet.r1_2)={vdd/2} v(xrnet.r1_3)={vdd/2} v(xrnet.r2_1)={vdd/2} v(xrnet.r2_2)={vdd/2} v(xrnet.r2_3)={vdd/2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save all

* passives, then the idle level of p from r1
alter vr1 ac = 1
alter vr2 ac = 1
alter vc1a ac = 1
alter vc2a ac = 1
alter vc1b ac = 1
alter vc2b ac = 1
ac lin 1 @F_BLOCK@ @F_BLOCK@
let r1 = 1/real(-vr1#branch)
let r2 = 1/real(-vr2#branch)
let c1_a = imag(-vc1a#branch)/(2*pi*@F_BLOCK@)
let c2_a = imag(-vc2a#branch)/(2*pi*@F_BLOCK@)
let c1_b = imag(-vc1b#branch)/(2*pi*@F_BLOCK@)
let c2_b = imag(-vc2b#branch)/(2*pi*@F_BLOCK@)
let g1_b = real(-vc1b#branch)
let g2_b = real(-vc2b#branch)
print r1 r2 c1_a c2_a c1_b c2_b g1_b g2_b > passives.dat
set r1_value = $&r1
op
} [op_check {vcm x1 x2 x3 q2}] {
let vp_level = v(vcm) + vz1#branch*$r1_value
alterparam vp_dc=$&vp_level
reset
op
} [op_check {vcm x1 x2 x3 q2 pdrive}] {
let iz1_dc = vz1#branch
let ioff = vz2#branch
let vp_idle = v(pdrive)
let vx_idle = v(x2)
let vcm_idle = v(vcm)
print iz1_dc ioff vp_idle vx_idle vcm_idle > idle.dat

* input conveyor: current gain with z held, then z admittance
alter isig ac = 1
ac @SWEEP@
let gain1 = -vz1#branch/vin#branch
let gain1_re = real(gain1)
let gain1_im = imag(gain1)
wrdata conveyor_in_sweep.dat gain1_re gain1_im
alter isig ac = 0
alter vz1 ac = 1
ac lin 1 @F_BLOCK@ @F_BLOCK@
let gz1 = real(-vz1#branch)
let cz1 = imag(-vz1#branch)/(2*pi*@F_BLOCK@)
print gz1 cz1 > conveyor_in.dat
alter vz1 ac = 0

* output conveyor: the open copy gives the follower gain and the z current per x volt; the
* loaded copy then gives the x impedance and the current gain
alter vp ac = 1
ac @SWEEP@
let follower = v(x3)
let own = vz3#branch/v(x3)
let iload = vx2#branch
let zx = (follower - v(x2))/iload
let gain2 = (vz2#branch - own*v(x2))/iload
let yy = vy2#branch
let follower_re = real(follower)
let follower_im = imag(follower)
let own_re = real(own)
let own_im = imag(own)
let zx_re = real(zx)
let zx_im = imag(zx)
let gain2_re = real(gain2)
let gain2_im = imag(gain2)
let yy_re = real(yy)
let yy_im = imag(yy)
wrdata conveyor_out.dat follower_re follower_im own_re own_im zx_re zx_im gain2_re gain2_im yy_re yy_im
alter vp ac = 0
.endc
.end
}]

# channel

proc channel_deck {range} {
    global supplies
    set level [expr {$range eq "b" ? "{vdig}" : "0"}]
    string cat "pocalis_ch range [string toupper $range] for the model\n" {.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/pocalis_ch.spice
.param load_length=13.59
} $supplies "vrng rngdrive 0 $level\n" {rrng rngdrive rng 1k

* input current source, 100 Mohm and 1 pF, the multi-tone input in the transient
.include multitone_sines.inc
rsrc src vcm 100meg
csrc src vcm 1p
vin src iin 0

xdut vdd 0 vcm iref iin iout rng pocalis_ch

.option noopiter
.nodeset v(xdut.p)={vdd/2} v(xdut.x2)={vdd/2} v(xdut.q)={vdd/2} v(iin)={vdd/2}
.nodeset v(xdut.xres.r1_1)={vdd/2} v(xdut.xres.r1_2)={vdd/2} v(xdut.xres.r1_3)={vdd/2} v(xdut.xres.r2_1)={vdd/2} v(xdut.xres.r2_2)={vdd/2} v(xdut.xres.r2_3)={vdd/2}

* load, 100 kohm res_xhigh_po and 1 pF to vcm
vout iout load 0
xload load vcm 0 sky130_fd_pr__res_xhigh_po w=0.35 l={load_length*xhigh_tcf}
cload load vcm 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdd vcm iin iout xdut.p xdut.x2 xdut.q vin#branch vout#branch
op
} [op_check {vcm iin iout xdut.p xdut.x2 xdut.q}] {
ac dec 50 500 20k
let h = vout#branch/vin#branch
let hr = real(h)
let hi = imag(h)
wrdata ac.dat hr hi

tran @STEP@ @STOP@ 0 @STEP@
linearize vin#branch vout#branch
let iin = vin#branch
let iout = vout#branch
wrdata tran.dat iin iout
.endc
.end
}
}

# steps

proc blocks_run {} {
    global blocks f_block sweep env
    run_deck blocks [string map [list @F_BLOCK@ $f_block @SWEEP@ $sweep] $blocks]
}

proc parameters {} {
    global f_block sample_hz pi
    set pi [expr {acos(-1.0)}]
    set passives [meas::read_values passives.dat {r1 r2 c1_a c2_a c1_b c2_b g1_b g2_b}]
    set idle [meas::read_values idle.dat {iz1_dc ioff vp_idle vx_idle vcm_idle}]
    set input [meas::read_values conveyor_in.dat {gz1 cz1}]
    lassign [meas::read_table conveyor_in_sweep.dat {frequency gain1_re gain1_im}] freq1 gain1_re gain1_im
    set columns {frequency follower_re follower_im own_re own_im zx_re zx_im gain2_re gain2_im yy_re yy_im}
    foreach name $columns column [meas::read_table conveyor_out.dat $columns] {
        set $name $column
    }
    if {$freq1 ne $frequency || [llength $frequency] < 20} {
        fail "conveyor sweeps: [llength $freq1] and [llength $frequency] frequencies, expected the same 20 or more"
    }

    foreach name {c1_a c2_a} {
        set a [dict get $passives $name]
        set b [dict get $passives [string map {_a _b} $name]]
        if {!($a > 0) || !($b > $a)} {
            fail "capacitor bank: $name = $a F, range B [string map {_a _b} $name] = $b F"
        }
    }
    set index 0
    foreach f $frequency {
        if {abs($f - $f_block) < abs([lindex $frequency $index] - $f_block)} {
            set index [lsearch -exact $frequency $f]
        }
    }
    # ngspice places the points of a decade sweep only to about 0.1%
    if {abs([lindex $frequency $index]/$f_block - 1) > 0.01} {
        fail "conveyor_out.dat holds no point within 1% of $f_block Hz"
    }
    set w1 [expr {2*$pi*[lindex $frequency $index]}]

    set a1 [model::fit_section $freq1 $gain1_re $gain1_im "input conveyor current gain"]
    set f2 [model::fit_section $frequency $follower_re $follower_im "output conveyor follower gain"]
    set a2 [model::fit_section $frequency $gain2_re $gain2_im "output conveyor current gain"]
    lassign [model::fit_inductive $frequency $zx_re $zx_im "output conveyor x impedance"] rx2 lx2 rl2
    lassign [model::fit_miller $frequency $own_re $own_im "output conveyor own z current"] gx2 cm2 rz2

    set values [dict create]
    foreach prefix {a1 f2 a2} {
        foreach suffix {"" _n1 _d1 _d2} value [set $prefix] {
            dict set values $prefix$suffix $value
        }
    }
    dict set values r1 [dict get $passives r1]
    dict set values gz1 [dict get $input gz1]
    dict set values gy2 [lindex $yy_re $index]
    dict set values cz1 [dict get $input cz1]
    dict set values cy2 [expr {[lindex $yy_im $index]/$w1}]
    foreach name {c1_a c1_b r2 c2_a c2_b} {
        dict set values $name [dict get $passives $name]
    }
    foreach name {rx2 lx2 rl2 gx2 cm2 rz2} {
        dict set values $name [set $name]
    }
    dict set values ioff [dict get $idle ioff]
    dict set values sample_hz $sample_hz
    foreach name {a1 f2 a2 r1 c1_a r2 c2_a} {
        if {!([dict get $values $name] > 0)} {
            fail "parameter $name = [dict get $values $name] is not positive"
        }
    }
    return $values
}

proc model_run {parameter_file} {
    global root
    set sources [list [file join $root model pocalis_bpf.sv] [file join $root model pocalis_bpf_tb.sv]]
    run_logged iverilog.log iverilog -g2012 -DPARAM_FILE=\"$parameter_file\" -o model.vvp {*}$sources
    foreach range {a b} {
        set flag [expr {$range eq "b" ? "+rng=1" : "+rng=0"}]
        run_logged model_tones_$range.log vvp -n model.vvp +tones=tones.dat +out=model_tones_$range.dat $flag
        run_logged model_tran_$range.log vvp -n model.vvp +stim=multitone.dat +out=model_tran_$range.dat $flag
    }
}

proc gain_error_pct {model_db transistor_db} {
    meas::error_pct [expr {10**($model_db/20.0)}] [expr {10**($transistor_db/20.0)}]
}

# run

set started [clock seconds]
if {[catch {exec tclsh [file join $root tests cases make_multitone.tcl] $folder} message]} {
    fail "multi-tone input: $message"
}
set window [meas::read_values multitone_window.dat {start stop}]
set tran_stop [dict get $window stop]

if {[catch {blocks_run; parameters} values]} {
    fail $values
}
set parameter_file [file join $folder pocalis_bpf.par]
model::write_parameters $parameter_file $values \
    "characterised by model/characterise.tcl at corner $corner ($env(SIGNOFF_PROCESS), $env(SIGNOFF_VDD) V, $env(SIGNOFF_TEMP) C)"

foreach range {a b} {
    set text [string map [list @STEP@ 5u @STOP@ [format %g $tran_stop]] [channel_deck $range]]
    file mkdir channel_$range
    cd channel_$range
    file copy -force ../multitone_sines.inc multitone_sines.inc
    run_deck channel $text
    cd $folder
    file rename -force channel_$range/ac.dat ac_$range.dat
    file rename -force channel_$range/tran.dat tran_$range.dat
}

# tones at the transistor sweep's frequencies
lassign [meas::read_table ac_a.dat {frequency hr hi}] sweep
set channel [open tones.dat w]
puts $channel "frequency"
foreach f $sweep {
    puts $channel $f
}
close $channel
model_run $parameter_file

set f0_worst 0
set gain_worst 0
set rms_worst 0
set summary {}
foreach range {a b} {
    if {[catch {
        lassign [meas::read_table ac_$range.dat {frequency hr hi}] freq real imaginary
        set transistor [meas::bandpass $freq [meas::magnitude_db $real $imaginary]]
        lassign [model::tone_gains model_tones_$range.dat] mfreq mreal mimaginary
        set model [meas::bandpass $mfreq [meas::magnitude_db $mreal $mimaginary]]

        set channel [open model_ac_$range.dat w]
        puts $channel "frequency hr hi"
        foreach f $mfreq re $mreal im $mimaginary {
            puts $channel [format "%.8e %.8e %.8e" $f $re $im]
        }
        close $channel

        lassign [meas::read_table tran_$range.dat {time iin iout}] time input output
        lassign [meas::read_table multitone.dat {time iin}] stime stimulus
        set drive [model::rms_error_pct $time $input $stime $stimulus \
            [dict get $window start] [dict get $window stop]]
        if {$drive > 1} {
            throw {MEAS INPUT} [format "the channel's input current is %.2f%% off the multi-tone record" $drive]
        }
        lassign [meas::read_table model_tran_$range.dat {time iin iout}] mtime - moutput
        set rms [model::rms_error_pct $time $output $mtime $moutput \
            [dict get $window start] [dict get $window stop]]
    } message]} {
        fail "range [string toupper $range]: $message"
    }
    set f0_err [meas::error_pct [dict get $model f0] [dict get $transistor f0]]
    set gain_err [gain_error_pct [dict get $model peak_db] [dict get $transistor peak_db]]
    set f0_worst [expr {max($f0_worst, $f0_err)}]
    set gain_worst [expr {max($gain_worst, $gain_err)}]
    set rms_worst [expr {max($rms_worst, $rms)}]
    lappend summary [format "range %s: f0 %.1f Hz transistors, %.1f Hz model; peak %.3f dB transistors, %.3f dB model; rms error %.2f%%" \
        [string toupper $range] [dict get $transistor f0] [dict get $model f0] \
        [dict get $transistor peak_db] [dict get $model peak_db] $rms]
}

# the multi-tone records side by side for plots
foreach range {a b} {
    lassign [meas::read_table tran_$range.dat {time iin iout}] time input output
    lassign [meas::read_table model_tran_$range.dat {time iin iout}] mtime - moutput
    set channel [open multitone_$range.dat w]
    puts $channel "time iin iout model"
    set j 0
    set last [expr {[llength $mtime] - 2}]
    foreach t $time x $input y $output {
        while {$j < $last && [lindex $mtime $j+1] < $t} {
            incr j
        }
        set t0 [lindex $mtime $j]
        set u [expr {max(0.0, min(1.0, ($t - $t0)/([lindex $mtime $j+1] - $t0)))}]
        set m [expr {[lindex $moutput $j] + $u*([lindex $moutput $j+1] - [lindex $moutput $j])}]
        puts $channel [format "%.9e %.9e %.9e %.9e" $t $x $y $m]
    }
    close $channel
}

set channel [open summary.txt w]
puts $channel [join $summary \n]
puts $channel "run time [expr {[clock seconds] - $started}] s"
close $channel
foreach line $summary {
    puts "note: $line"
}
puts [format "f0_err_pct = %.4g" $f0_worst]
puts [format "gain_err_pct = %.4g" $gain_worst]
puts [format "rms_err_pct = %.4g" $rms_worst]
