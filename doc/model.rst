..
   ============================================================================
   model.rst : parameters of the timed model and their agreement
   ============================================================================

=====================================
diereg timed model parameters
=====================================

1. Parameters
=============

The timed SystemVerilog model takes its clock to data out, read energy and
standby current from ``model/diereg_params.svh``, one real parameter per
figure, selected by the model's ``CORNER`` parameter. The include also sets
``CORNER_KNOWN``, which is false for any corner other than tt, ss, ff, sf
and fs. Every figure comes from the model bench (``meas/model.tcl``), which
simulates one block at a time at the corner's process, supply and
temperature, and the include is written from its runs by
``make model-params``.

The model adds the read path's stages as they follow one another. The rising
output of a read of 1 is valid at

   TCQ_RISE = ENABLE_NS + DECODE_NS + WORDLINE_NS + LOCAL_NS + NAND_NS +
   GLOBAL_NS + OUTPUT_NS

and a read of 0 pulls the output low at TCQ_FALL = LATCH_ENABLE_NS +
LATCH_NS, because the global bit line stays precharged and the latch only
has to open. The model's clock to data out is the larger of the two, and
TCQ_FALL is also its output hold time.

The following table gives each parameter with the block bench that
measures it. Every stage is taken between half-supply crossings, so that
the stages add up.

================  ==========  ==================================  ==================
Parameter         Bench       Start and end                       Unit
================  ==========  ==================================  ==================
ENABLE_NS         enable      clk rises, en_b falls               ns
LATCH_ENABLE_NS   enable      clk rises, lea rises                ns
DECODE_NS         decode      en_b falls, y15 rises               ns
WORDLINE_NS       wordline    y15 rises, rwl15 rises              ns
LOCAL_NS          slice       rwl15 rises, local bit line falls   ns
NAND_NS           slice       local bit line falls, nd rises      ns
GLOBAL_NS         gbl         nd rises, global bit line falls     ns
OUTPUT_NS         gbl         global bit line falls, q rises      ns
LATCH_NS          gbl         lea rises, q falls (read of 0)      ns
READ_ENERGY_PJ    all five    supply charge of one port read      pJ
STANDBY_NA        blockleak   largest of the three entries        nA
STANDBY_READ_NA   blockleak   standby entered after a read        nA
STANDBY_WRITE_NA  blockleak   after an armed write                nA
STANDBY_RESET_NA  blockleak   under reset                         nA
================  ==========  ==================================  ==================

2. Block benches
================

Each block bench (``bench/model``) holds one block with its own supply, the
cell that drives it in the port and the cells that it drives, with the
wire estimates of the hand-written levels at ``wire=1``. Clock edges come
from the kit's clkbuf_8 and every other edge from a real cell. The
schematic cells and the extracted slice are those of the sign-off's own
netlist for the bench. The following table gives the driver and load of
each bench.

========  ======================  ==========================  =========================================
Bench     Block under test        Driven by                   Loaded by
========  ======================  ==========================  =========================================
enable    diereg_rden             clkbuf_8, with both read    16 decoders (word line driver on y15),
                                  enables, the write enable,  16 merge and latch cells on pch_b and
                                  the control clock buffers   lea, 32 local bit lines on pch_b and ftr,
                                  and 25 inverter inputs for  the array rows and the slices' extracted
                                  the capture clock pins      precharge and footer rows
decode    16 diereg_dec           diereg_rden from clkbuf_8   16 word line drivers, the selected word
                                                              line as its extracted wire capacitance
wordline  diereg_wldrv            diereg_dec, en_b from       16 extracted slices on the word line
                                  diereg_rden
slice     extracted slice         diereg_wldrv into 16        diereg_gbl (its NAND2) with the lower
                                  extracted slices            slice, an inverter input and 10 fF
gbl       diereg_gbl              extracted slice on its      an inverter input and 10 fF, and the
                                  word line, lower slice      latch enables of the other 15 columns
========  ======================  ==========================  =========================================

Column 15 is measured in every bench, with the access contents preloaded
(word 15 holds FFFF and word 13 holds 5555). The gbl bench reads word 15 on
its first edge and word 13, whose bit 15 is 0, on its second, so that the
global bit line stays high while the latch opens.

Read energy is the supply times the charge that each block's own supply
delivers over one cycle of a read, counted as often as a read of one port
switches the block: once for the port enable, the 16 decoders and the
selected word line driver, and 16 times for the slice and for the merge and
latch. The slice and the merge are taken on a read of 1, so the figure is
that of a word of all 1s read after all 0s. The predecoders and address
latches, which move only when the address changes, and the clock pin's load
outside the port enable are not included.

Standby current is the block leakage bench (``bench/blockleak.sp``) run at
the corner, which sums the leakage of each block in each of the three
standby entries with its count in the macro.

3. Transistor reference
=======================

The reference is one short whole-macro run in the harness (the kit clock
buffer, input buffers and the inverter inputs that load the outputs and
the clock), with the extracted slice in all 32 places of the array. It
starts from the access contents (uic), powers up under reset, reads word
15 on both ports at 15 ns and word 0 on both ports at 25 ns, and stops at
31 ns. Its clock to data out is the worst delay from clk at half supply to
qa15 or qb15 crossing half supply over the four reads, and each output must
end its read at the level read. The error of the model is the magnitude of
the model less the reference, in per cent of the reference.

4. Results
==========

The following table gives the stage delays in ns at each corner, from the
model bench on the schematic cells and the extracted slice.

===========  ======  ======  ======  ======  ======
Figure       tt      ss      ff      sf      fs
===========  ======  ======  ======  ======  ======
enable       0.1987  0.2998  0.1593  0.2569  0.1784
decode       0.2249  0.3465  0.1767  0.3467  0.1661
wordline     0.1794  0.3191  0.1241  0.2836  0.1408
local        0.1469  0.2293  0.1096  0.1737  0.1436
nand         0.1721  0.2977  0.1137  0.2670  0.1289
global       0.0598  0.0948  0.0427  0.0754  0.0561
output       0.3490  0.5648  0.2584  0.5282  0.2745
latch enab.  0.5713  0.8924  0.4349  0.8084  0.4734
latch        0.0657  0.1324  0.0246  0.0563  0.0808
===========  ======  ======  ======  ======  ======

The following table gives the model's clock to data out against the
whole-macro reference on the extracted slice. The limit on the error is
10 %.

================================  ======  ======  ======  ======  ======
Figure                            tt      ss      ff      sf      fs
================================  ======  ======  ======  ======  ======
TCQ_RISE (ns)                     1.331   2.152   0.9844  1.931   1.088
TCQ_FALL (ns)                     0.6370  1.025   0.4596  0.8648  0.5542
Reference clock to output (ns)    1.306   2.088   0.9765  1.872   1.075
Error (%)                         1.92    3.06    0.80    3.16    1.24
Read energy, one port (pJ)        5.477   4.440   6.729   4.235   6.981
Standby, largest entry (nA)       1.855   0.467   32.16   0.624   16.32
================================  ======  ======  ======  ======  ======

The model is slower than the reference at every corner, by 0.8 to 3.2 %.
The rising path sets the model's clock to data out everywhere.

5. What was run
===============

The figures above were printed by one run of the model bench at all five
corners, at each corner's own supply and temperature (tt 1.8 V 25 C, ss and
sf 1.62 V 0 C, ff and fs 1.98 V 70 C):

.. code-block:: sh

   make model-params
   # runs: signoff sim signoff/diereg.toml model --corner tt,ss,ff,sf,fs \
   #           --samples 0 -j 2 --out build/model/runs

That run took 34.9 CPU minutes for the five corners, two corners side by
side, with one or two other whole-macro runs on the machine (16.9 before
the testbench's capture flip-flops were replaced, on a quieter machine). The slow corner and the typical corner were also run alone
(``signoff sim signoff/diereg.toml model --corner C --samples 0 -j 1``) to
time one corner. The following table gives those CPU minutes, of which the
whole-macro reference takes about 1.5.

=====  ======  ======
       tt      ss
=====  ======  ======
CPU    3.13    3.39
=====  ======  ======

Only bit 15 and port A's path were characterised in the block benches, and
only bit 15 of both ports in the reference. The near columns, the other
supply and temperature ends of each corner and mismatch were not run. The
decode bench loads its word line driver with the extracted wire of the word
line alone, without the read stacks, and its clock carries no capture
load. Both reach the decoder only through the input of the cell that
it drives and the edge of the cell that drives it.
