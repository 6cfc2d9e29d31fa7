load "doc/plots/style.gp"

# p and q are drawn as their change from the operating point, which differs by about 1.4 mV
data = sprintf("%s/step.dat", run)
stats data skip 1 every ::0::0 using 2 nooutput
p0 = STATS_min
stats data skip 1 every ::0::0 using 3 nooutput
q0 = STATS_min

set multiplot layout 2,1 title "Range change A to B and back, driven by the range logic at 20 kHz, tt"
set xrange [0:8.2]
set format x ""
set lmargin 10
set rmargin 3
set key top right horizontal noopaque nobox

set ylabel "Change (µV)"
plot data skip 1 using ($1*1e3):(($2 - p0)*1e6) with lines lt 1 title "p", \
     "" skip 1 using ($1*1e3):(($3 - q0)*1e6) with lines lt 2 title "q"

set format x "%g"
set xlabel "Time (ms)"
set ylabel "Voltage (V)"
set yrange [-0.1:2.3]
plot data skip 1 using ($1*1e3):5 with lines lt 4 title "rng", \
     "" skip 1 using ($1*1e3):6 with lines lt 5 dt 2 title "settling", \
     "" skip 1 using ($1*1e3):4 with lines lt 3 title "switch gate"

unset multiplot
