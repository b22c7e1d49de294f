# ============================================================================
# wmargin.gp : write margin samples against the limit
# ============================================================================

set terminal pngcairo size 640,400 font "sans,10"
set output out

stats stats using 2 nooutput
mean = STATS_max
stats stats using 3 nooutput
sigma = STATS_max
stats stats using 4 nooutput
floor = STATS_max
stats stats using 1 nooutput
count = int(STATS_max)

# Histogram
width = 10.0
bin(x) = width * floor(x / width) + width / 2
set boxwidth width * 0.9
set style fill solid 0.6 border -1

set xlabel "Write margin (mV)"
set ylabel "Samples"
set xrange [100:700]
set yrange [0:*]
set key top left
set grid ytics

set arrow 1 from 150, graph 0 to 150, graph 1 nohead lc rgb "red" lw 2
set arrow 2 from floor, graph 0 to floor, graph 1 nohead lc rgb "blue" lw 2 dt 2
set label 1 "limit 150 mV" at 155, graph 0.92 tc rgb "red"
set label 2 sprintf("mean - 4 sigma %.1f mV", floor) at floor - 5, graph 0.80 right tc rgb "blue"
set title sprintf("ss, 1.62 V, 0 C: %d samples, mean %.1f mV, sigma %.1f mV", count, mean, sigma)

plot samples using (bin($1)):(1.0) smooth frequency with boxes lc rgb "#4a7ab5" notitle
