# ============================================================================
# readpath.gp : read path node voltages with the stage ends
# ============================================================================

set terminal pngcairo size 640,400 font "sans,10"
set output out

names  = "clk en\\_b y15 rwla15 la1 nd gbla qa15"
colors = "#7f7f7f #ff7f0e #bcbd22 #1f77b4 #d62728 #000000 #9467bd #2ca02c"

set xlabel "Time from the rising clock edge (ns)"
set ylabel "Voltage (V)"
set xrange [-0.5:3.0]
set yrange [-0.1:2.5]
set ytics 0,0.4,1.6
set key outside right top
set grid ytics
set title "Port A read of bit 15, ss, 1.62 V, 0 C"

# Stage ends from the bench's half-supply measures
plot stages using 2:(-0.1):(0):(1.85) with vectors nohead lc rgb "gray50" dt 3 notitle, \
     stages using 2:(1.78):1 with labels rotate by 90 left font "sans,8" notitle, \
     for [i=2:9] waves using 1:i with lines lw 1.5 lc rgb word(colors, i - 1) title word(names, i - 1)
