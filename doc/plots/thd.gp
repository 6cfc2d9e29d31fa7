load "doc/plots/style.gp"

set title "THD at f_0 against input level, transistors, extracted (make thd-level, records/thd\\_level.txt)"
set xlabel "Input (nA peak to peak)"
set ylabel "THD (%)"
set logscale xy
set xrange [90:330]
set xtics (100, 150, 200, 300)
set format y "%g"
set yrange [0.1:20]
set key bottom right box opaque

# corner range input_pp_na thd_pct gain_db; comment lines are skipped
pick(corner, range) = (strcol(1) eq corner && strcol(2) eq range) ? $4 : NaN
plot record using 3:(pick("tt", "a")) with linespoints lt 1 pt 7 ps 0.6 title "A, tt", \
     "" using 3:(pick("tt", "b")) with linespoints lt 1 dt 2 pt 6 ps 0.6 title "B, tt", \
     "" using 3:(pick("slow", "a")) with linespoints lt 2 pt 7 ps 0.6 title "A, slow", \
     "" using 3:(pick("slow", "b")) with linespoints lt 2 dt 2 pt 6 ps 0.6 title "B, slow", \
     "" using 3:(pick("fast", "a")) with linespoints lt 3 pt 7 ps 0.6 title "A, fast", \
     "" using 3:(pick("fast", "b")) with linespoints lt 3 dt 2 pt 6 ps 0.6 title "B, fast", \
     5 with lines lt 0 lc rgb "#808080" title "5 %"
