set encoding utf8
set terminal pngcairo size 640,400 font "sans,9" linewidth 1.2
set output output
set grid lc rgb "#d8d8d8"
set key box opaque samplen 2 spacing 1.1
set linetype 1 lc rgb "#1f5fa8"
set linetype 2 lc rgb "#c0392b"
set linetype 3 lc rgb "#2e8b3c"
set linetype 4 lc rgb "#7d3c98"
set linetype 5 lc rgb "#d68910"
