load "doc/plots/style.gp"

# the last 10 ms period of the record, where the comparison is taken
stats sprintf("%s/multitone_a.dat", run) skip 1 using 1 nooutput
stop = STATS_max
start = stop - 10e-3

set title "Multi-tone input, range A, tt: transistors and model"
set xlabel "Time (ms)"
set ylabel "Output current (nA)"
set xrange [0:10]
set key top center horizontal nobox
set offsets 0, 0, graph 0.15, 0

plot sprintf("%s/multitone_a.dat", run) skip 1 using (($1 - start)*1e3):($1 >= start ? $3*1e9 : NaN) \
         with lines lt 1 title "transistors", \
     "" skip 1 using (($1 - start)*1e3):($1 >= start ? $4*1e9 : NaN) \
         with lines lt 2 dt 2 title "model", \
     "" skip 1 using (($1 - start)*1e3):($1 >= start ? ($4 - $3)*1e9 : NaN) \
         with lines lt 3 title "difference"
