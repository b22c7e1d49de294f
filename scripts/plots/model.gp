# ============================================================================
# model.gp : model clock to output against the transistors
# ============================================================================

set terminal pngcairo size 640,400 font "sans,10"
set output out

set style data histograms
set style histogram clustered gap 1
set style fill solid 0.7 border -1
set boxwidth 0.9
set grid ytics
set yrange [0:*]
set offsets 0, 0, 0.4, 0
set key top right
set xlabel "Corner"
set ylabel "Clock to data out (ns)"
set title "Model against the extracted slice in the array"

# Each label is the model less the transistors in per cent of the
# transistors, with its sign; the error column holds only its magnitude.
plot data using 2:xtic(1) title "model" lc rgb "#4f81bd", \
     '' using 3 title "transistors" lc rgb "#c0504d", \
     '' using 0:($3 > $2 ? $3 : $2):(sprintf("%+.1f %%", 100 * ($2 - $3) / $3)) \
        with labels offset 0,0.8 notitle
