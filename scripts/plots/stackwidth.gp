# ============================================================================
# stackwidth.gp : energy-delay product against read stack width
# ============================================================================

set terminal pngcairo size 640,400 font "sans,10"
set output out

set grid
set key top right
set xrange [0.4:3.0]
set yrange [0.95:1.6]
set xlabel "Stack width (um)"
set ylabel "Energy-delay product / least"
set title "Wide-domino model, n = 8, extracted slice load, tt"

plot curve using 1:2 with lines lw 2 lc rgb "#4f81bd" title "model", \
     points using 1:2 with points pt 7 ps 1.5 lc rgb "#c0504d" notitle, \
     points every ::0::0 using 1:2:3 with labels right offset -1,1.2 notitle, \
     points every ::1::1 using 1:2:3 with labels left offset 1,1.2 notitle
