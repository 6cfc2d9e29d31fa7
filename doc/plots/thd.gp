load "doc/plots/style.gp"

set title "THD of the model at its f_0 against input level, tt"
set xlabel "Input (nA peak to peak)"
set ylabel "THD (%)"
set logscale xy
set xrange [10:2000]
set format y "%g"
set key top left

plot sprintf("%s/thd.dat", run) using (strcol(1) eq "a" ? $3 : NaN):4 with linespoints lt 1 pt 7 ps 0.6 title "range A", \
     "" using (strcol(1) eq "b" ? $3 : NaN):4 with linespoints lt 2 pt 7 ps 0.6 title "range B", \
     5 with lines lt 0 lc rgb "#808080" title "5 %, the limit at 100 nA pp"
