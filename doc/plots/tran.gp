load "doc/plots/style.gp"

# the last four periods of the record, where the channel has settled
freq = real(system(sprintf("awk '$1 == \"freq\" {print $3}' %s/stim.dat", run)))
stats sprintf("%s/tran.dat", run) skip 1 using 1 nooutput
stop = STATS_max
start = stop - 4/freq

set title sprintf("Range A at f_0 = %.0f Hz, 100 nA peak to peak, tt", freq)
set xlabel "Time (ms)"
set ylabel "Current (nA)"
set xrange [0:(stop - start)*1e3]
set key top center horizontal nobox
set offsets 0, 0, graph 0.15, 0

plot sprintf("%s/tran.dat", run) skip 1 using (($1 - start)*1e3):($1 >= start ? $2*1e9 : NaN) \
         with lines lt 1 title "into iin", \
     "" skip 1 using (($1 - start)*1e3):($1 >= start ? $3*1e9 : NaN) \
         with lines lt 2 title "out of iout"
