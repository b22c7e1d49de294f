# ============================================================================
# standby.gp : standby current by block and by entry state
# ============================================================================

set terminal pngcairo size 640,400 font "sans,10"
set output out
set multiplot layout 1,2

set style data histograms
set style histogram clustered gap 1
set style fill solid 0.7 border -1
set boxwidth 0.9
set grid ytics
set yrange [0:*]

# By block
set title "Blocks (blockleak), ff, 1.98 V, 70 C" font "sans,9"
set ylabel "Standby current (nA)"
set xtics rotate by 60 right font "sans,8"
set key top right font "sans,8"
plot blocks using 2:xtic(stringcolumn(1)[8:]) title "read", \
     '' using 3 title "write", \
     '' using 4 title "reset"

# By entry state
set title "Whole macro (standby) and block sum" font "sans,9"
set ylabel ""
set xtics norotate font "sans,9"
set key top left font "sans,8"
set offsets 0, 0, graph 0.3, 0
plot entries using 2:xtic(1) title "macro, 1 us" lc rgb "#c0504d", \
     '' using 3 title "macro, settled" lc rgb "#9bbb59", \
     '' using 4 title "block sum" lc rgb "#4f81bd"

unset multiplot
