..
   ============================================================================
   model.rst : parameters of the timed model and their agreement
   ============================================================================

=====================================
diereg timed model parameters
=====================================

1. Parameters
=============

The timed SystemVerilog model takes its clock to data out, output hold, read
energy and standby current from ``model/diereg_params.svh``, one real
parameter per figure, selected by the model's ``CORNER`` parameter. The
include also sets ``CORNER_KNOWN``, which is false for any corner other
than tt, ss, ff, sf and fs. Every timing and energy figure comes from the
model bench (``meas/model.tcl``), which simulates one block at a time at the
corner's process, supply and temperature and reads the whole macro once
(section 4), and the include is written from its runs by ``make
model-params``. The input setup and hold are not simulated by the model
bench: the same command writes them from ``meas/pins.tcl``, the one source
of the macro's pin timing.

The model adds the read path's stages as they follow one another. The rising
output of a read of 1 is valid at

   TCQ_RISE = ENABLE_NS + DECODE_NS + WORDLINE_NS + LOCAL_NS + NAND_NS +
   GLOBAL_NS + OUTPUT_NS

and a read of 0 only has to open the latch, because the global bit line
stays precharged: the block benches put its half-supply crossing at
TCQ_FALL = LATCH_ENABLE_NS + LATCH_NS. The model's clock to data out is the
larger of the two.

The outputs first move at OUTPUT_HOLD_NS after the edge, the output hold of
the whole-macro read (section 4). Until then they keep the old word, from
then they read the 0 that the opening latch passes, and the bits that read
1 rise at TCQ_RISE. The output hold lies 0.08 to 0.15 ns before TCQ_FALL at
every corner, because it is taken where an output that held 1 leaves 90 %
of the supply rather than at half supply, and on the whole macro rather than
the block benches.

The following table gives each parameter with the bench or file that gives
it. Every stage is taken between half-supply crossings, so that the stages
add up.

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
OUTPUT_HOLD_NS    reference,  clk rises, the first output that    ns
                  access      held 1 falls below 90 % of the
                              supply (access at ss and ff)
READ_ENERGY_PJ    all five    supply charge of one port read      pJ
STANDBY_NA        blockleak   largest of the three entries        nA
STANDBY_READ_NA   blockleak   standby entered after a read        nA
STANDBY_WRITE_NA  blockleak   after an armed write                nA
STANDBY_RESET_NA  blockleak   under reset                         nA
SETUP_IN_NS       pins.tcl    input setup, rst_n recovery         ns
HOLD_IN_NS        pins.tcl    input hold, rst_n removal           ns
================  ==========  ==================================  ==================

2. Reset and input windows
==========================

``rst_n`` acts on its level. Under reset the output latches are held open
on the precharged global bit lines, so the outputs pass 0, and the model
gives 0 on both ports for a reset held low from time zero as for one
asserted later, clock running or stopped. Every process of the model's
read path runs once at time zero and again on each change of what it reads,
so that a reset which no event announces still clears the outputs. From
time zero the outputs are 0 at TCQ_RISE, once the precharge has reached the
model's sense word. A reset asserted later clears them at most TCQ_RISE
after the assertion, and OUTPUT_HOLD_NS after it once the global bit line
has precharged in the low phase.

The control registers clear from time zero as well. Their flip-flops clear
on a falling edge of ``rst_n`` in simulation, so the model passes ``rst_n``
to ``diereg_ctrl`` through an ``always_comb`` copy, which runs once at time
zero after every other process has started and brings a reset held from
time zero to them as a falling edge. A reset released before the first
rising edge therefore leaves ``wa_q``, ``wd_q`` and ``we_q`` at 0, and the
store keeps every word until a write is armed. The kit's cells clear on the
level of their reset pin, so the chip behaves the same way.

Every input, ``fen`` included, has the setup SETUP_IN_NS before the rising
edge and the hold HOLD_IN_NS after it. A change inside either window makes
what that edge captures unknown: the read word of its port for ``ra`` or
``rb``, the written word for ``wd`` or ``we``, every word for ``wa``, and
both read words and the written word for ``fen``. Each change is counted as
a violation, and times are compared in whole ps, the model's time
precision, so that a change exactly at the end of a window meets it.

``fen`` has no window of its own. An armed write (``we`` and ``fen`` high
at its edge, held in the control's ``we_q``) completes in the low phase
however ``fen`` moves after the hold time, so standby may start as soon as
the hold has passed. A wake with ``fen`` rising one setup before the edge
reads at that edge.

The release of ``rst_n`` has a recovery time equal to SETUP_IN_NS before a
rising edge and a removal time equal to HOLD_IN_NS after one, checked on its
rising edge alone. A release inside either window makes both read words of
that edge unknown and, if ``we`` was high at the edge, every word of the
store, since each control register may or may not leave reset at it. The
assertion of ``rst_n`` is asynchronous and has no window. A release at a
synchroniser's time after an edge, for example 0.3 ns at tt, where the
removal is 0.21 ns, meets it.

The following table gives the windows at each corner as ``meas/pins.tcl``
gives them. The setup is one figure for every corner, and the hold grows
with gate delay.

================================  ======  ======  ======  ======  ======
Figure                            tt      ss      ff      sf      fs
================================  ======  ======  ======  ======  ======
SETUP_IN_NS, rst_n recovery (ns)  1.35    1.35    1.35    1.35    1.35
HOLD_IN_NS, rst_n removal (ns)    0.21    0.31    0.13    0.31    0.13
================================  ======  ======  ======  ======  ======

The Icarus logic bench (``make logic``) runs a directed case for each of
these rules at each corner's own windows (``bench/diereg_cases_tb.sv``),
beside the self-checking bench and the reset test, whose ``rst_n`` is low
from time zero. The cases take every time from the include, never from the
model under test: the outputs in a reset held from time zero, inputs and
``rst_n`` at both ends of their windows and inside them, ``fen`` falling
one hold after a write and rising one setup before a wake, and the outputs
either side of OUTPUT_HOLD_NS and TCQ_RISE. Each case fails on the model
before these rules (commit af31372), which left the outputs unknown under a
reset held from time zero, checked every input and both edges of ``rst_n``
against 1.0 ns windows and held the old word until TCQ_FALL. Run against
that model in a scratch copy, with its two literal windows renamed so that
it compiles with the new include, the cases counted 40 (reset), 60 (pin
windows), 45 (fen windows) and 10 (output hold) failures of 300 checks over
the five corners, and the reset test 32 unknown outputs. Each case also
fails alone when only its own rule is taken back to the old model's.

The reset test also holds a second set of models at the five corners, whose
clock is high from time zero and whose ``rst_n`` rises at 3 ns, before
their first rising edge. They write word 1 at the edge at 10 ns and then
read word 1 and word 2, which is never written, and the test fails on any
unknown output from the release on.

3. Block benches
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

4. Transistor reference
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

The same run gives the output hold, measured as the access bench measures
it (``readout::release`` of ``meas/readout.tcl``): the least time, over all
32 outputs qa0 to qb15, from clk at half supply at the edge at 25 ns to an
output that held 1 from the read of word 15 falling below 90 % of the
supply. No edge follows that read, so the stop time bounds the search, as
it bounds the clock to output of the read of word 0. The pattern needed no
change.

At ss and ff, where the access bench also runs (at 0 C and 70 C), ``make
model-params`` sets OUTPUT_HOLD_NS to the least of the reference's figure
and the access runs' output holds at that corner, so that the model and the
datasheet give the same output hold there. At tt, sf and fs the reference's
figure stands alone.

5. Results
==========

The following table gives the stage delays in ns at each corner, from the
model bench on the schematic cells and the extracted slice.

===========  ======  ======  ======  ======  ======
Figure       tt      ss      ff      sf      fs
===========  ======  ======  ======  ======  ======
enable       0.1987  0.2998  0.1593  0.2569  0.1784
decode       0.3037  0.4666  0.2396  0.4734  0.2242
wordline     0.1805  0.3336  0.1240  0.2848  0.1438
local        0.1087  0.1724  0.0807  0.1341  0.1029
nand         0.1518  0.2598  0.1017  0.2406  0.1134
global       0.0585  0.0929  0.0419  0.0744  0.0548
output       0.3489  0.5649  0.2583  0.5280  0.2741
latch enab.  0.5713  0.8924  0.4349  0.8084  0.4734
latch        0.0656  0.1324  0.0247  0.0550  0.0816
===========  ======  ======  ======  ======  ======

The following table gives the model's clock to data out against the
whole-macro reference on the extracted slice. The limit on the error is
10 %.

================================  ======  ======  ======  ======  ======
Figure                            tt      ss      ff      sf      fs
================================  ======  ======  ======  ======  ======
TCQ_RISE (ns)                     1.351   2.190   1.006   1.992   1.092
TCQ_FALL (ns)                     0.6369  1.025   0.4596  0.8634  0.5550
Reference clock to output (ns)    1.333   2.163   1.005   1.969   1.096
Error (%)                         1.32    1.24    0.08    1.16    0.39
Output hold, reference (ns)       0.5527  0.9140  0.3922  0.7652  0.4659
OUTPUT_HOLD_NS (ns)               0.5527  0.8721  0.3837  0.7652  0.4659
Read energy, one port (pJ)        6.285   5.119   7.749   4.799   8.153
Standby, largest entry (nA)       1.905   0.482   31.75   0.640   17.08
================================  ======  ======  ======  ======  ======

The model is slower than the reference at four corners, by 0.1 to 1.3 %,
and faster at fs by 0.4 %. The rising path sets the model's clock to data
out everywhere.

The reference's least hold over the 32 outputs equals that of bit 15 alone
at every corner, to the digits printed. At ss the access run at 70 C binds OUTPUT_HOLD_NS (0.8721 ns
against the reference's 0.9140 ns at 0 C and the access run's 0.9063 ns at
0 C), and at ff the access run at 0 C (0.3837 ns against 0.3922 and
0.3899 ns), so the model and the datasheet give the same output hold at
both corners. Before OUTPUT_HOLD_NS the model held the old word until
TCQ_FALL, 1.025 ns at ss.

6. What was run
===============

The figures above come from the model runs and the access runs of the
clean-clone CI run of commit 958f251, one model run at each of the five
corners at its own supply and temperature (tt 1.8 V 25 C, ss and sf
1.62 V 0 C, ff and fs 1.98 V 70 C), and the parameters were written from
that run's folder:

.. code-block:: sh

   make model-params MODEL_RUNS=build/signoff/diereg

The five model runs took 19.7 CPU minutes (tt 3.8, ss 4.0, ff 4.1, sf 3.7,
fs 4.1) beside three other runs (simulation time document, section 8.4).
Their stage and energy figures and the reference's output holds equal, to
the digits printed, those of a model bench run on its own at the five
corners before the output hold took all 32 outputs (``signoff sim
signoff/diereg.toml model --corner tt,ss,ff,sf,fs --samples 0 -j 2``, 21.5
CPU minutes). That run's reference clock to data out and standby figures,
which this section gave before, lay up to 0.6 % and 5.5 % below these; the
cause of the difference was not traced. A tt corner run
alone (``-j 1``) took 4.0 CPU minutes, of which the whole-macro reference
took 1.2. The following table gives the CPU minutes of the slow and
typical corners run alone on the earlier 0.99 um slice.

=====  ======  ======
       tt      ss
=====  ======  ======
CPU    3.13    3.39
=====  ======  ======

Only bit 15 and port A's path were characterised in the block benches, and
only bit 15 of both ports in the reference's clock to data out, whose
output hold takes all 32 outputs. The near columns, the other
supply and temperature ends of each corner and mismatch were not run. The
decode bench loads its word line driver with the extracted wire of the word
line alone, without the read stacks, and its clock carries no capture
load. Both reach the decoder only through the input of the cell that
it drives and the edge of the cell that drives it.
