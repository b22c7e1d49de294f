=====================================
diereg read path timing
=====================================

1. Read path
============

A read on port A starts at the rising clock at the macro pin. The read
address and the footer enable are latched while the clock is low, so the
predecoded lines have settled before the edge and are not part of the path.

The port's enable cell (diereg_rden) is a three-input NAND of the clock, the
latched footer enable and the reset, followed by two inverters. Its output
en_b falls and is routed to the 16 final decoders of the port. Each decoder
(diereg_dec) is a NAND2 of two predecoded lines followed by a NOR2 with
en_b, so the selected decoder output rises. The word line driver
(diereg_wldrv) is two inverters and drives the read word line across the
16 columns, into one read stack per column and 11 fF of wire.

In the selected column, the read stack discharges the local bit line of its
half-column slice. The local bit line carries eight stacks, the precharge
pfet, the keeper, the keeper's inverter and 4.1 fF of wire. The two local
bit lines of a column meet in the NAND2 of the global bit line cell
(diereg_gbl). The NAND2 output turns on the nfet that pulls the global bit
line down against 6.0 fF of wire. An inverter on the global bit line drives
the output latch, which is transparent while the clock is high, and the
latch's output inverter drives qa into the input of a kit inverter
(sky130_fd_sc_hd__inv_1), which stands for the D pin of a capture
flip-flop, and 10 fF.

2. Testbench
============

The readpath testbench is the whole macro in its harness, with the kit
clock buffer, the input buffers and the inverter inputs that load the
outputs and the clock, driven by the access pattern with every cell
preloaded. Bit 15 is measured because its
column is the farthest from the decoders, on the first read of word 15,
which holds FFFF. The read is on the clock edge at 25 ns and the run stops
at 30 ns. The stage delays of section 3 were taken on the schematic when
that read was on the edge at 35 ns, before the access pattern dropped its
idle cycle after reset. The datasheet gives the stages on the extracted
slice.

Every stage is taken between half-supply crossings (0.81 V at 1.62 V). The
local bit line is also taken at half supply rather than at the NAND2
switching point, so that the stage delays add up to the path. The NAND2
switches at 0.83 V at ff and 1.98 V, below half supply, so the local bit
line stage reads slightly short and the NAND2 stage slightly long. The
following table gives the node at the end of each stage.

==========  ==============================  ===========================
Stage       End of stage                    Node
==========  ==============================  ===========================
enable      Port enable falls               xdut.xporta.en_b
decode      NOR2 output rises               xdut.xporta.y15
wordline    Read word line rises            xdut.rwla15
local       Local bit line falls            xdut.xarray.xcol15.la1
nand        NAND2 output rises              xdut.xarray.xcol15.xga.nd
global      Global bit line falls           xdut.xarray.xcol15.gbla
output      Data output rises               qa15
==========  ==============================  ===========================

The first stage starts at the clock pin (clk) and each following stage at
the end of the one before. The bench prints each stage as
stage_NAME_ns and the sum as path_ns.

3. Stage delays
===============

The following table gives each stage against its budget at the slow
corner (ss, 1.62 V) at both temperature ends, with the typical corner
(tt, 1.8 V, 25 C) for reference. The limit on the whole path is 3.5 ns.

=========================================  ===========  =======  ========  =======
Stage                                      Budget (ns)  ss 0 C   ss 70 C   tt
=========================================  ===========  =======  ========  =======
Clock through the port enable buffer       0.70         0.308    0.300     0.203
NOR2 into the word line driver             0.30         0.327    0.303     0.219
Word line driver, 16 stacks and the wire   0.35         0.297    0.265     0.171
Local bit line to the NAND2                0.50         0.177    0.179     0.114
NAND2                                      0.40         0.272    0.265     0.157
Global bit line                            0.20         0.095    0.098     0.058
Output latch into the flip-flop and 10 fF  0.45         0.588    0.554     0.369
Path                                       2.90         2.063    1.963     1.290
=========================================  ===========  =======  ========  =======

The cold end is the slower one, by 0.10 ns over the path. Every stage but
the local and the global bit line is slower at 0 C. The path meets both the
2.90 ns budget and the 3.5 ns limit at both ends. Two stages exceed their
own budget at the slow corner. The NOR2 stage is over by 0.03 ns at 0 C and
at its budget at 70 C. The output stage, which holds the global bit line
inverter, the latch and the output inverter, is over by 0.14 ns at 0 C and
0.10 ns at 70 C. The margin of the local bit line and the NAND2 covers both.

The word line wire is a lumped capacitor at the driver in the netlist, so
the far column sees no wire resistance and its word line delay holds for
every column.

4. What was run
===============

The figures come from the schematic of the macro's own cells, with the wire
loads estimated in the hierarchical netlists at 0.15 fF/um of metal1, not
from an extracted layout. The kit cells of the control logic and of the
harness are taken from the kit's extracted layout. They were made by

.. code-block:: sh

   signoff sim signoff/diereg.toml readpath --corner ss --at temp=0 --samples 0
   signoff sim signoff/diereg.toml readpath --corner ss --at temp=70 --samples 0
   signoff sim signoff/diereg.toml readpath --corner tt --samples 0

Only port A, bit 15 and a read of a 1 were measured. Port B, the near
columns, a read of a 0 (where the output falls), the other corners and
mismatch were not run. The runs loaded qa with a kit flip-flop
(sky130_fd_sc_hd__dfxtp_1) and 10 fF, before the harness replaced the
flip-flops with kit buffer inputs (diereg simulation times, section
3.13), and were not repeated with that load.
