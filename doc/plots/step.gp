load "doc/plots/style.gp"
set terminal pngcairo size 640,560 font "sans,9" linewidth 1.2
set output output

data = sprintf("%s/step.dat", run)

set multiplot layout 3,1 title "Range change A to B and back, 1768 Hz tone of 100 nA pp, logic at 1 MHz (range\\_step, extracted, tt)"
set xrange [0:8.2]
set format x ""
set lmargin 10
set rmargin 3
set key top right horizontal noopaque nobox

# time iout iout_a iout_b switch_gate rng settling
set ylabel "Output (nA)"
plot data skip 1 using ($1*1e3):($2*1e9) with lines lt 1 title "driven", \
     "" skip 1 using ($1*1e3):($4*1e9) with lines lt 2 dt 2 title "held in B"

set ylabel "Driven - held (nA)"
set yrange [-20:20]
# the range is requested at 1 ms and released at 4.6 ms
plot data skip 1 using ($1*1e3):($1 > 1e-3 && $1 < 4.6e-3 ? ($2 - $4)*1e9 : NaN) with lines lt 2 title "against B", \
     "" skip 1 using ($1*1e3):($1 < 1e-3 || $1 > 4.6e-3 ? ($2 - $3)*1e9 : NaN) with lines lt 3 title "against A"

set format x "%g"
set xlabel "Time (ms)"
set ylabel "Voltage (V)"
set yrange [-0.1:2.3]
plot data skip 1 using ($1*1e3):6 with lines lt 4 title "rng", \
     "" skip 1 using ($1*1e3):7 with lines lt 5 dt 2 title "settling", \
     "" skip 1 using ($1*1e3):5 with lines lt 3 title "switch gate"

unset multiplot
