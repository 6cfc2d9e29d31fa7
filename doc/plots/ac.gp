load "doc/plots/style.gp"

set title "Current gain of the channel in both ranges"
set xlabel "Frequency (Hz)"
set ylabel "|I_{out}/I_{in}| (dB)"
set logscale x
set xtics ("500" 500, "1k" 1000, "2k" 2000, "5k" 5000, "10k" 10000, "20k" 20000)
set mxtics 10
set xrange [500:20000]
set yrange [-40:0]
set key bottom center vertical maxrows 3

corners = "tt slow fast"
file(range, corner) = sprintf("%s/ac_%s/%s/ac.dat", runs, range, corner)
gain(re, im) = 10*log10(re**2 + im**2)

plot for [i = 1:3] file("a", word(corners, i)) skip 1 using 1:(gain($2, $3)) \
         with lines lt i dt 1 title sprintf("A, %s", word(corners, i)), \
     for [i = 1:3] file("b", word(corners, i)) skip 1 using 1:(gain($2, $3)) \
         with lines lt i dt 2 title sprintf("B, %s", word(corners, i))
