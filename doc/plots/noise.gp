load "doc/plots/style.gp"

set title "Input-referred noise current, range A, tt"
set xlabel "Frequency (Hz)"
set ylabel "Noise current (pA/Hz^{1/2})"
set logscale xy
set xtics ("300" 300, "500" 500, "1k" 1000, "2k" 2000, "5k" 5000, "8k" 8000)
set mxtics 10
set xrange [300:8000]
set key off

plot sprintf("%s/noise.dat", run) using 1:($2*1e12) with lines lt 1
