* ============================================================================
* wire_levels.spice : a level whose copy lost and changed wire loads
* ============================================================================
.param wire=1

.subckt top clk d q vdd vss
xf clk d q vdd vss flop
cwd0  d    vss  {6f*wire}
cwd1  q    vss  {6f*wire}
cclk  clk  vss  {15f*wire}
.ends top

.subckt onecol clk d q vdd vss
xf clk d q vdd vss flop
cwd0  d    vss  {6f*wire}
cclk  clk  vss  15f
.ends onecol

.subckt bare clk d q vdd vss
xf clk d q vdd vss flop
.ends bare
