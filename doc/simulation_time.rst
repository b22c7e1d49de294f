..
   ============================================================================
   simulation_time.rst : run times of the sign-off benches
   ============================================================================

=========================
diereg simulation times
=========================

1. Whole-macro runs
===================

Every whole-macro bench simulates the full netlist, 5920 devices of the
kit's combined BSIM4 models: the array (3712), the three ports (792), the
control logic as kit cells (814) and the bench's own drivers and loads
(602). Until the capture flip-flops were replaced (section 3.13) the bench
held 986 and a run 6304. Each run is one ngspice process on one thread with the KLU
solver and holds about 4.3 GB, because every instance of the kit's models
carries its own copy of the binned model. Memory, not cores, therefore
bounds how many runs go side by side.

Sections 2 to 4 were measured on the schematic with estimated wire loads,
before the slice was drawn. Sections 5 and 6 and the last paragraph of this
section come from runs on the extracted slice. No figure in this document
comes from the model.

Every array bench now simulates the extracted slice, which adds 590
capacitors to each of the 32 slices (61 to ground and 529 between nets)
and no node. An access run at ss and 0 C took 155 s of transient with the
schematic slice, 170 s with the extracted one and 186 s with its coupling
capacitors tied to ground instead, the three decks run side by side
(profiled as in section 2). The extraction therefore costs about 10 %, and
the coupling capacitors are not what costs it.

2. Profile of the first cut
===========================

Each bench of the first cut was profiled on the deck that ``signoff sim``
writes (``build/signoff/OUT/spec/BENCH/CORNER/run.sp``), run by ngspice with
signoff's own start-up file (``build/signoff/OUT/spice/.spiceinit``, given
through ``SPICE_USERINIT_DIR``) and ``rusage all`` added after ``run``:

.. code-block:: sh

   cd build/signoff/OUT/spec/BENCH/CORNER
   SPICE_USERINIT_DIR=../../../spice ngspice -b run.sp

The following table gives the profiles at tt. Times are CPU seconds of
ngspice, netlist being the subcircuit and parameter expansion and the
parsing. Device evaluation is the load time of the transient.

==============  =========  =======  ==========  ==========  =================  ==========  ======
Bench           Simulated  Netlist  Operating   Transient   Accepted and       Device      Total
                                    point                   rejected points    evaluation
==============  =========  =======  ==========  ==========  =================  ==========  ======
march           591 ns     25       178         1015        8735, 1197         744         1210
march           100 ns     33       267         179         1461, 175          130         468
access (0 C)    71 ns      27       294         137         1564, 28           98          447
power           131 ns     24       220         217         1829, 237          158         453
wake            101 ns     34       239         194         2140, 19           132         457
==============  =========  =======  ==========  ==========  =================  ==========  ======

The operating point cost 3 to 5 minutes of every run, more than the whole
transient of the short benches. Its time varied between runs of the same
deck with the load that other runs put on the machine. The march's
transient runs at about 15 time points a nanosecond: ten from the 0.1 ns
step bound and the rest after the breakpoints of the source ramps, where
ngspice cuts the step. Newton took about five iterations a time point, and
device evaluation was 70 % of the transient.

3. Changes
==========

3.1 Start from the cell contents
--------------------------------

The first cut held all 512 cell nodes with ``.ic`` through the operating
point. ngspice applies an ``.ic`` by clearing that node's row in every
iteration of the operating point, with a pass over every node of the
circuit, so each gmin-stepping iteration took about 1.5 s instead of 30 ms.
The same operating point without the ``.ic`` lines took 2.4 s, but left
every cell at 0.78 V on both nodes. Skipping the failing first Newton
attempt (``option noopiter``) cut the access operating point from 294 s to
119 s, and forcing ``q`` alone to 78 s.

The march, access and power benches now start the transient from the cell
contents (``.tran ... uic``), with every other node at 0 V. The macro powers
up under reset in the first nanosecond and is settled before the first edge
at 5 ns. A 4.9 ns run of the access bench from this start was compared with
the operating point of the first cut at every node. Only the unreset
capture flip-flops (which hold 1 instead of 0 until the first edge
captures the reset output) and floating nodes between two off devices, such
as the stacks of the NAND and NOR gates, differ by more than 100 mV.

3.2 Device bypass
-----------------

``option bypass=1`` lets ngspice reuse the evaluation of a device whose
terminal voltages have not moved since the last iteration. It cut the
device evaluation of the access bench from 114 s to 78 s and of the march
from 744 s to 583 s. The largest shift of any output or capture half-supply
crossing between the access runs with and without bypass was 0.09 ps.

3.3 One-column wake bench
-------------------------

The wake bench runs the one-column level ``diereg_onecol`` in place of the
macro. It has the macro's pins, control logic, both read ports and the
write port, and column 15 whole. Of the other fifteen columns it keeps what
loads the nets of the wake read: all four local bit lines of each column
(the precharge and footer gates, so that the footer enable of each port
drives its 32 footers and the other port's 32 load the other), both merges
and output latches (the precharge and latch enables) and the cells of words
14 and 15 (the stacks on the read word lines). Every input comes through
the bench's kit buffers, and all 32 outputs and the clock drive the
harness's loads, so the clock buffer sees the macro's load. The level holds 4054 devices.

The run starts from the operating point in standby under reset, with the
footers off. rst_n rises at 1 ns, fen at 4 ns and the wake edge at 5 ns,
all at the sources, and the run ends 0.2 ns after the outputs are read,
0.5 ns after the clock's fall. The operating point forces only ``q`` of
the 46 cells, since its cost grows with the number of forced nodes (12 s
against 21 s with both nodes).

The bench first searched for the earliest edge that still read. The edge
followed fen's source by a whole number of 50 ps steps, from -0.25 ns to
0.5 ns, and a trial passed when the clk pin rose after the fen pin and both
ports held the word 15 and word 14 bit. The last position had to pass, and
bisection over the 16 positions found the first that passed in five
trials, all in one ngspice run. A trial cost about 12 s of operating point
and 14 s of transient. At tt the search ended on the edge 42 ps after fen,
with ``wake_ns`` of 1.827 ns on the schematic. The fen latch is transparent
while the clock is low, so the read still works with fen at the edge, and
only the footers' late rise slows it (1.30 ns from the clk pin to the
output with fen 0.5 ns ahead, 1.79 ns with fen 42 ps ahead). The first cut
measured 2.38 ns with the edge one setup time (1.0 ns) after fen. The
search was replaced by one trial a corner (section 3.9).

The one-column level was compared with the whole macro on one trial at tt
on the schematic, with fen 1.09 ns ahead of the clock edge: wake_ns was
2.3816 ns on the macro (151 s of CPU) and 2.3880 ns on the one-column level
(53 s), 0.27 % apart. Port A's output crossed half supply 6.4 ps later on
the one-column level. On the extracted slice the search at tt ends on the
same edge, with wake_ns 1.850 ns (``signoff sim signoff/diereg.toml wake
--corner tt --samples 0 -j 2``, 2.9 CPU minutes).

3.4 Steps and tolerances tried
------------------------------

Every change of step or tolerance was held to a move of at most 1 % in
each printed figure at tt and ss. The following table gives the candidates
that were run and not kept.

=====================================  ==========================================  ===================
Change                                 Figures against the kept settings           Time
=====================================  ==========================================  ===================
access step bound 0.1 ns (from 0.05)   tcq 1.2870 to 1.3044 ns (+1.4 %), hold      transient -24 %
                                       0.5143 to 0.5073 ns (tt, 0 C)
access step bound 0.2 ns               tcq +2.0 %                                   transient -34 %
access step bound 0.2 ns, trtol=1      tcq -1.0 %                                   transient +15 %
march step bound 0.2 ns (from 0.1)     tcq_max 1.2886 to 1.2919 ns (+0.3 %) at     run -13 % (tt)
                                       tt, 2.0764 to 2.1052 ns (+1.4 %) at ss
march reltol=2e-3                      tcq_max +1.0 % at tt, +0.04 % at ss         run -15 %
march method=gear (100 ns)             crossings move up to 19 ps                   transient +3 %
march abstol, vntol (100 ns)           crossings move up to 6 ps                    transient -5 %
march itl4=40 (100 ns)                 no change                                    no change
march step bound 0.5 ns                tcq_max 1.3512 to 1.3539 ns (+0.2 %), 0      780 s alone (tt)
                                       bit errors, extracted slice, tt only
march step bound 0.15 ns, 43 cycles    tcq_max 1.3494 to 1.3551 ns (+0.42 %) at    18.6 and 17.2 min,
                                       tt, 2.1887 to 2.2076 ns (+0.86 %) at ss,    three runs at once
                                       0 bit errors, extracted slice
=====================================  ==========================================  ===================

The 0.5 ns bound was run once at tt on the extracted slice (``signoff sim
signoff/diereg.toml march --corner tt --samples 0 -j 1`` on a copy with the
bound changed), and took 780 CPU seconds alone against 873 s for the
schematic run of section 3.2 and 15 to 18 minutes as one of four in CI. It
was not run at ss, where 0.2 ns had already moved tcq_max by 1.4 %, and it
was not kept.

The 0.15 ns bound was run at tt and ss on the march of 43 cycles with the
buffer loads of section 3.13 (``signoff sim signoff/diereg.toml march
--corner tt,ss --samples 0 -j 2`` on a copy of commit f4877cc with the
bound changed), against the figures of section 3.13 at 0.1 ns. Its 0.86 %
at ss comes on top of the 0.26 % that the two changes of sections 3.12 and
3.13 had already moved tcq_max there, so together they would move it by
1.1 % from the march of 59 cycles. Its runs shared the machine with a
third, so their minutes were not compared with those of section 3.13, and
the bound was not kept.

The step bound holds the timing of the outputs, which a larger bound moves
by up to 90 ps at ss, so the march kept 0.1 ns and the access and wake
benches 0.05 ns. Section 3.15 takes the march to 0.15 ns, on a march of
fewer cycles.

3.5 Threshold sweep of the dynmargin bench
------------------------------------------

The dynmargin bench finds the thresholds of the inverter and the NAND2 on
the dynamic node with a dc sweep of the forced node after its transient.
Profiled at ff, the transient took 2.2 s and the sweep in 0.5 mV steps
46.5 s (4001 points, 32 iterations a point). In 5 mV steps the sweep took
4.8 s and the printed margin, inverter and NAND2 thresholds moved by less
than 0.01 mV (766.8125 to 766.8126 mV margin). The bench sweeps in 5 mV
steps, and a run of the macro configuration's dynmargin at ff now takes
13 s in all against 80 s. It runs 21 times in the sign-off (the nominal
run and 20 mismatch samples).

3.6 Reads straight after reset in the access bench
--------------------------------------------------

The access pattern read its first words one cycle after the reset edge,
with an idle cycle between that read word 0 into outputs that reset already
held at 0. The reads now follow the reset edge at once, which shortens the
run from 71 ns to 61 ns. On the extracted slice at ss the figures moved by
at most 0.6 ps: clock to output 2.1601 to 2.1602 ns and hold 0.9100 ns at 0
C, 2.0752 to 2.0746 ns and 0.8764 ns at 70 C.

3.7 Standby from an operating point
-----------------------------------

The standby bench kept its operating point, so that the nodes left floating
under reset started settled, and integrated with Gear's method (the leakage
document gives why). Section 3.11 replaces this start. On the extracted
slice at ff, with one other whole-macro run beside it, its profile gave 57
s of netlist, 639 s of operating point and 863 s of transient (4419
accepted and 869 rejected points), 1543 s in all. The operating point
forced both nodes of all 256 cells. It now forces q only and skips the
first, failing Newton attempt (``option noopiter``), as the wake bench
does. Run alone, the whole run then took 927 s of CPU (15.5 minutes), and
every printed figure was the same to the digits printed: 32.391, 57.805 and
69.668 nA for the reset, read and write entries, 0 retention errors and
1.0051 ns slowest read (``signoff sim signoff/diereg.toml standby --corner
ff --samples 0 -j 1``).

3.8 Netlist reading
-------------------

Reading the netlist takes 24 to 33 s of every whole-macro run, nearly all
of it in subcircuit and parameter expansion. Every kit device is a
subcircuit of the combined models with its own parameter expressions
(mismatch and binning), so the time follows the device count and was not
changed. The one-column level reads in 13 s.

3.9 One wake trial at the input setup
-------------------------------------

The datasheet gives fen the same 1.0 ns setup as every other input, so the
edge where the search ended, 25 to 81 ps after fen, is not one that a user
may apply. The bench now runs one trial a corner, with fen rising one setup
time before the edge at the sources, as the stimulus generator applies
every input. The kit buffer on clk is slower than the one on fen, so fen
leads the edge by 1.08 to 1.14 ns at the pins. ``wake_ns`` is still the
time from the fen pin to the later of ``qa15`` and ``qb15`` crossing half
the supply. The trial holds all 16 bits of both ports against the words
read (word 15 on port A, word 14 on port B) once the output latch has
closed. A wrong bit, an output crossing before the edge or a clock edge
ahead of fen voids the run, and no figure is printed.

The following table gives both at each corner on the extracted slice in the
one-column level. Both came from ``signoff sim signoff/diereg.toml wake
--corner tt,ss,ff,sf,fs --samples 0 -j 2``, the search on commit 2bfd33a and
the single trial on commit 5bcf241, with other whole-macro runs on the
machine. The minutes are each run's time from its deck being written to
its log being closed.

======  ==========  ==========  =======  ==========  ==========  =======
Corner  Search      fen lead    Minutes  One trial   fen lead    Minutes
======  ==========  ==========  =======  ==========  ==========  =======
tt      1.850 ns    42 ps       4.3      2.402 ns    1.091 ns    1.3
ss      3.019 ns    35 ps       4.3      3.246 ns    1.137 ns    1.2
ff      1.382 ns    30 ps       5.8      2.061 ns    1.081 ns    1.2
sf      2.801 ns    81 ps       6.0      3.040 ns    1.132 ns    1.3
fs      1.498 ns    25 ps       4.6      2.157 ns    1.076 ns    1.3
All                             25.0                             6.2
======  ==========  ==========  =======  ==========  ==========  =======

The whole command took 24.6 CPU minutes for the search and 6.5 for the
single trial (user and system time). The search's figures are those of the
clean-clone CI run of commit 2b86629 to the digits printed, where its five
runs took 13.8 minutes on a less loaded machine (section 7.1). With fen a
whole setup ahead, the footers and virtual grounds have settled before the
edge, and the clock to output of the wake read (0.98 ns at ff to 2.11 ns
at ss) lies 0.02 to 0.07 ns below the march's slowest read at each corner.

3.10 Write driver fault on the nominal cell
-------------------------------------------

The planted fault ``write_driver_long_pulldown`` lengthens the four
pull-down devices of the write driver. It was aimed at the locked row
write_margin_mean, so the sign-off reran the 50 mismatch samples of the
wmargin bench at ss for it, 5 to 10 CPU minutes. It is now aimed at the
project row write_margin_nominal, the write margin of the nominal cell at
ss, 1.62 V and 0 C, held to the specification's 150 mV. The samples spread
about the nominal cell (mean 513.4 mV in the clean-clone CI run of commit
2b86629, nominal 503.7 mV), so the specification's mean less four sigma
needs a nominal margin well above 150 mV, and the row holds the nominal
cell to the 150 mV itself. The row adds one wmargin run to the sign-off,
and the fault now takes one run instead of 50.

The following table gives the row's figure with and without the fault,
from ``signoff sim signoff/diereg.toml wmargin --corner ss --samples 0 -j
1``, run in the project and in a copy with the patch applied (``patch -p1``
and ``make netlists``). Both come from the schematic.

=================  ==========  ===========
Design             Margin      CPU (s)
=================  ==========  ===========
Without the fault  503.68 mV   32
With the fault     106.16 mV   21
=================  ==========  ===========

The design meets the row by 354 mV, and the fault misses it by 44 mV.

3.11 Standby from the cell contents
-----------------------------------

The standby bench now starts from the cell contents (``uic``) as the march
does, enters each of its three states from operation and reads every word
back once, after the third entry, in 14 clock edges against 27. Each gap
is 10 us long, so that the current at its end moves by less than 2 % per
microsecond, and the bench runs at a gmin of 1 fS without device bypass
(the leakage document, section 8, gives the pattern and the figures).

Every run below was made by ``signoff sim signoff/diereg.toml standby
--corner ff --samples 0 -j 1`` on the extracted slice in the array, on a
working copy with the change of its row, and each was the only whole-macro
run of this bench, with one to three whole-macro runs of other benches on
the machine (load average 1 to 7). Minutes are the CPU time of the whole
command, seconds the elapsed time that ngspice reports for itself, and the
current is idd_read_na, 1 us after the read entry.

====================================  ============  ========  =======  ==========
Deck                                  Steps         ngspice   CPU      Read, 1 us
                                      acc., rej.    (s)       (min)    (nA)
====================================  ============  ========  =======  ==========
First bench (1)                       4419, 869     1389      24.5     57.8
15 edges, windowed inputs (2)         2146, 457     574       9.8      39.93
15 edges, inputs once a cycle (2)     1956, 454     535       9.1      40.12
14 edges (2)                          1895, 442     431       7.4      40.12
14 edges, 1 us bound (2)              1782, 442     430       7.3      39.36
14 edges, 50 ns bound (2)             2338, 442     485       8.3      41.51
14 edges, 20 ns bound (2)             3234, 442     534       9.1      42.13
abstol 1e-14, chgtol 1e-18 (2)        unfinished              69
No bypass, marks by 1.5               2001, 442     485       8.2      41.50
No bypass, marks by 1.25              2175, 442     465       7.9      41.52
No bypass, marks by 1.5 (kept)        2001, 442     566       9.6      41.50
====================================  ============  ========  =======  ==========

(1) The bench of section 3.7, with its operating point, 300 ns gaps, a
1 ns step bound and a gmin of 1 pS, run at load average 7. Its current is
the mean over 120 ns near the end of its gap, and its steps are those of
section 3.7, since its deck printed only its analysis time. Its figures
were the same to the digits printed as there (32.391, 57.805 and 69.668
nA, 0 bits lost).

(2) With device bypass and, where no other bound is named, a 200 ns step
bound. The abstol and chgtol run was stopped after 69 CPU minutes.

The first trial ran the 15-edge pattern with the inputs held only in their
setup and hold windows, as the march holds them, and lost 16 bits to a
scored read before the reset entry (failure note 32). Changing the inputs
once a cycle saved 7 % of the steps, and releasing reset before the first
read saved an edge. With device bypass, the current 1 us after entry moved
by 5 % as the step bound went from 200 to 20 ns and did not settle. A
small deck, run outside the project, traced that to bypass (failure note
32). The kept deck runs without bypass and marks breakpoints on the clock
at 10 ns after each entry edge and then at intervals growing by 1.5. A
ratio of 1.25 moved no current by more than 0.05 %, and the marks cost
about 80 steps a gap against 53 with a 200 ns bound.

The kept run spends 98 s reading the netlist and 496 s in its transient,
of which device evaluation is 356 s. Each active clock cycle takes about
115 steps and the three quiet gaps about 80 steps each, so the 14 edges
carry nearly all of the cost. The run takes 8.2 to 9.6 CPU minutes with
other runs on the machine, against 6 planned and 24.5 for the first bench
on the same day. The runs with bypass were about a tenth cheaper, but it
is left off, because it held the leakage tail high. The bench's 32 capture flip-flops, which every
whole-macro run carries, remain a lever.

3.12 Preload in place of the first march element
------------------------------------------------

The march's first element wrote 0 (5555) into every word in 16 cycles. The
run already starts from the cell contents (section 3.1), so those writes
are now stood for by a preload of 5555 in every word. The march keeps its
two cycles of reset, the two read-and-write elements, the eight closing
reads and the closing edge, 43 cycles and 431 ns in place of 59 and 591
ns, and scores 82 reads in place of 95. Every word is still written to both
values, each port reads both values, and out of reset the two ports read
different words in every cycle. In the first cycle of the first element
port B reads word 15 from the preload, and the idle cycle after reset reads
words 0 and 15 as well. The tests check that the preloaded reads are
scored from the first cycle out of reset, and that a pattern without a
preload still leaves its unwritten words unscored.

The following table gives the march before and after, each a ``signoff sim
signoff/diereg.toml march --corner C --samples 0 -j 1`` run on the
extracted slice, with the capture flip-flops of the harness still in place.

======  ====================  =================  =================
Corner  Figure                59 cycles          43 cycles
======  ====================  =================  =================
tt      bit errors            0 of 95 reads      0 of 82 reads
tt      tcq_max_ns            1.3512             1.3515 (+0.02 %)
tt      CPU minutes           33.3               24.6
ss      bit errors            0 of 95 reads      0 of 82 reads
ss      tcq_max_ns            2.1831             2.1928 (+0.44 %)
ss      CPU minutes           31.2               20.7
======  ====================  =================  =================

The runs before the change took their minutes from the run's own files,
each ngspice run holding a core of its own, and the runs after it from
``time``. All four ran beside three to five other whole-macro runs on the
machine, so each took longer than the same run in CI (section 5).
The 43-cycle run took 74 % of the 59-cycle one at tt, as the cycle count
predicts (73 %), and 66 % at ss, where the two runs did not overlap in
time. Profiled at ss (``rusage all`` in a copy of the deck), the 43-cycle
run took 5844 accepted and 486 rejected time points, 28362 Newton
iterations, 749 s of device evaluation and 225 s of matrix factoring in
1156 s of transient.

3.13 Loads in place of the capture flip-flops
---------------------------------------------

The harness clocked 32 kit flip-flops (sky130_fd_sc_hd__dfxtp_1) from the
bench's clock buffer, with their D pins on qa and qb, and the march and
access measurements read what they captured 5 ns after the next edge. The
flip-flops held 768 of the 986 devices of the harness. They are replaced by
the input of one kit buffer (sky130_fd_sc_hd__buf_2) on each output and one
on the clock for each flip-flop, 64 buffers of 6 devices, so the harness
holds 602 devices and a whole-macro run 5920. The buffers run from the
bench supply, and their outputs are left unloaded.

Each read is scored at the next rising edge over the capture window of the
flip-flop that it replaces. The edge is the clk pin crossing half supply,
the window runs from the flip-flop's setup time before it to its hold time
after it, and every output must stay above 80 % of the supply for a 1 and
below 20 % for a 0 over the whole window. A bit that leaves its band
anywhere in the window counts as an error. The setup (0.919 ns) and hold
(0.211 ns) are the largest of the kit's dfxtp_1 Liberty files tt_025C_1v80,
ss_100C_1v60, ss_n40C_1v60, ff_n40C_1v95 and ff_100C_1v95, interpolated for
clock transitions up to 0.224 ns and data transitions up to 0.294 ns
rising and 0.210 ns falling, the slowest that the access bench showed at
ss. Both come from ss_n40C_1v60. The 80 % and 20 % levels are the kit's
own slew thresholds, at which its Liberty takes an edge as ended, and lie
well outside the switching point of the flip-flop's input, which resolves
any level on either side of it.

The load on each output was chosen with the outload bench, which drives
10 fF and one candidate from copies of the merge and output latch cell,
and the clock load with the clockload bench, which drives the macro's own
clock pin load and one candidate from copies of the harness's clock
buffer. The following table gives how far each candidate moved the output
stage and the clock edge from the flip-flops', the worst over the five
corners, with the number of cells on the clock in parentheses
(``signoff sim signoff/diereg.toml outload --corner tt,ss,ff,sf,fs
--samples 0 -j 2``, 0.9 CPU minutes, and the same for clockload, 13.6 CPU
minutes).

========================================  ===================  ==========================
Candidate                                 Output rise, fall    Clock delay, 20-80 % slew
========================================  ===================  ==========================
buf_2 input, 1.73 fF in the tt Liberty    +1.4 ps, -0.5 ps     -2.9 ps, -12.7 ps (32)
inv_1 input, 2.30 fF                      +9.7 ps, +3.5 ps     +4.0 ps, -20.4 ps (25)
57.4 fF capacitor                                              +10.5 ps, -31.9 ps
no capture load                           -25.2 ps, -13.9 ps   -84.2 ps, -158.1 ps
========================================  ===================  ==========================

The inverter inputs were run first, for their 2 devices a cell, and failed
the 1 % rule (diereg design failures, note 34). The buffer inputs were
kept, at 6 devices a cell.

The following table gives every printed figure of the changed benches at
tt and ss before and after, each from ``signoff sim signoff/diereg.toml
BENCH --corner C --samples 0 -j 1`` on the extracted slice. The march
before this change is the 43-cycle march of section 3.12.

=======  =====================  ===========  ===========  =============================
Bench    Figure                 Flip-flops   Buffers      CPU minutes, before and after
=======  =====================  ===========  ===========  =============================
march    bit errors, tt         0 of 82      0 of 82
march    tcq_max_ns, tt         1.3515       1.3494       24.6, 20.8
march    bit errors, ss         0 of 82      0 of 82
march    tcq_max_ns, ss         2.1928       2.1887       20.7, 16.8
access   tcq_ns, ss, 0 C        2.1602       2.1622       11.4, 8.4 for both
access   hold_ns, ss, 0 C       0.9100       0.9074       temperatures
access   tcq_ns, ss, 70 C       2.0746       2.0764
access   hold_ns, ss, 70 C      0.8764       0.8712
power    power_mw, tt           1.2721       1.2720       6.9, 5.6
model    tcq_error_pct, tt      1.906        1.921
model    tcq_error_pct, ss      3.052        3.059        11.4 after, both corners
wake     wake_ns, tt            1.850        1.851        3.5 after, one column
=======  =====================  ===========  ===========  =============================

The access and power figures before the change come from runs of the
unchanged design, and the model and wake figures from the clean-clone CI
run of commit 2b86629. The largest moves are the model's error at tt, from
1.906 to 1.921 % (+0.8 % of itself), and the access bench's hold at 70 C
(-0.59 %). Across both changes the march's slowest clock to output moved
from 1.3512 to 1.3494 ns at tt (-0.13 %) and from 2.1831 to 2.1887 ns at
ss (+0.26 %).

At ss the two 43-cycle runs were both profiled (``rusage all`` in a copy
of the deck). They took nearly the same Newton iterations (28362 with the
flip-flops, 28559 with the buffers) and time points (5844 and 5832
accepted, 486 and 454 rejected), while the circuit fell from 33999 to 32079
equations, device evaluation from 749 s to 660 s and matrix factoring from
225 s to 146 s. The transient took 964 s against 1156 s (-17 %) and the
run 16.8 against 20.7 CPU minutes. With both changes the tt march took
20.8 CPU minutes against 33.3 for the 59-cycle march, and the ss march
16.8 against 31.2, though the runs did not see the same load on the
machine.

3.14 Profile of the march after both changes
--------------------------------------------

The tt march with both changes took 20.8 CPU minutes with one or two other
whole-macro runs on the machine, above the 12 minutes a run that the plan
budgets. Its profile (``rusage all`` in a copy of the deck) gave the
following split.

============================  ================
Part                          CPU seconds
============================  ================
Netlist                       68
Device evaluation             803
Matrix factoring              189
Matrix solving                41
Truncation error              70
Transient in all              1185
============================  ================

The transient took 6426 accepted and 987 rejected time points over 431 ns
(15 a nanosecond) and 33293 Newton iterations (4.5 a point). The 0.1 ns
step bound sets 10 points a nanosecond, and the breakpoints of the source
ramps most of the rest, because in the limits mode every address and data
input changes twice a cycle, at its setup and hold limits, and each ramp
has two corners. Both follow from the stimulus and the step bound, which
section 3.4 shows cannot grow without moving tcq_max by more than 1 %. The
cost of an iteration follows the device count, which now holds only the
macro and the testbench's drivers and loads. The cycles that test nothing
that another cycle does not are the idle cycle after reset and the 6 ns
after the closing edge, about 3.5 % of the run together. They were not cut
or run here, and no other lever that moves no figure was found. Section
3.15 drops the idle cycle.

3.15 Reads of every read stack at both values
---------------------------------------------

Each cell has a read stack for each port, and the march must read each
stack at both stored values. In the march of section 3.12 port B read the
word written in the cycle before, so it read word 15 first from the
preload and word 0 first while it still held AAAA, and it never read word
15 as AAAA or word 0 as 5555. The port B stacks of those 32 cells were read
at one value only. The march now has one cycle between its two elements in
which port B reads word 15 (AAAA) and port A word 0, and one scored cycle
after the last write in which port B reads word 0 (5555) and port A word
15. The eight closing reads, which read values already read, are dropped,
and the closing edge, whose read is never captured, reads words 1 and 14
instead of word 0 on both ports. The idle cycle after reset read words 0
and 15 from the preload, as the first cycle of the ascending element does,
so the element now starts at the first edge out of reset. The march has
36 cycles and scores 68 reads. A test runs the pattern through a memory
that follows its writes and fails unless every word is read at both values
on each port and the ports read different words at every edge out of
reset. It fails on the 43-cycle march.

The step bound was tried again on the new pattern, as the march's other
lever. The following table gives each step, each from ``signoff sim
signoff/diereg.toml march --corner C --samples 0 -j 1`` on the extracted
slice. The 43-cycle runs are commit c861450, and the others working copies
with the steps named, the kept one being commit df918df. The runs of one
batch ran side by side, four whole-macro runs on eight cores, so only
minutes of the same batch compare. The accepted time points (the data rows that the
run writes) do not depend on the load.

==========================  ======  ======  ==========  ===========  =======  =====
March                       Corner  Reads   tcq_max_ns  Time points  CPU min  Batch
==========================  ======  ======  ==========  ===========  =======  =====
43 cycles, 0.1 ns           tt      82      1.3494      6425         13.4     1
37 cycles, 0.1 ns           tt      70      1.3494      5577         12.2     1
43 cycles, 0.1 ns           ss      82      2.1887      5831         11.9     1
37 cycles, 0.1 ns           ss      70      2.1933      5056         10.3     1
37 cycles, 0.15 ns          tt      70      1.3551      4791         13.7     2
36 cycles, 0.1 ns           tt      68      1.3494      5426         14.2     2
37 cycles, 0.15 ns          ss      70      2.2076      4334         12.4     2
36 cycles, 0.1 ns           ss      68      2.1887      4927         12.4     2
37 cycles, 0.1 ns           tt      70      1.3494      5577         15.3     3
37 cycles, 0.15 ns          tt      70      1.3551      4791         14.1     3
37 cycles, 0.1 ns           ss      70      2.1933      5056         13.2     3
37 cycles, 0.15 ns          ss      70      2.2076      4334         12.8     3
43 cycles, 0.1 ns           tt      82      1.3494      6425         14.5     4
36 cycles, 0.15 ns (kept)   tt      68      1.3554      4666         11.5     4
43 cycles, 0.1 ns           ss      82      2.1887      5831         12.6     4
36 cycles, 0.15 ns (kept)   ss      68      2.1973      4224         10.2     4
==========================  ======  ======  ==========  ===========  =======  =====

Every run gave 0 bit errors. Each step moved tcq_max_ns by less than 1 %
from the run before it: the new cycles by 0 % at tt and +0.21 % at ss, the
0.15 ns bound by +0.42 % and +0.65 %, and the idle cycle by 0 % and
-0.21 %. Batch 4 ran the march before and after the whole change on one
load, which moved tcq_max_ns by +0.44 % at tt and +0.39 % at ss and cut the
CPU time by 21 % and 18 %. Against the 59-cycle march of section 3.12 the
kept march is +0.31 % at tt and +0.65 % at ss. The 0.15 ns bound cut 14 %
of the time points and 8 % and 3 % of the CPU time, because the points
that it drops lie in the quiet parts of the cycle. The access and wake
benches, which print the clock to output and hold that the datasheet
gives, keep their 0.05 ns bound.

4. Before and after
===================

The following table gives each printed figure of the changed benches with
the first cut's settings and with the new ones, on the schematic before the
slice was drawn, and the run that gave it.

=======  ====================  ==================  ==================  ==========================================
Bench    Figure                First cut           Start from cells,   Runs
                                                   bypass
=======  ====================  ==================  ==================  ==========================================
march    bit errors, tt        0                   0                   profile of section 2, ngspice alone
march    tcq_max_ns, tt        1.2897              1.2896              same; 1211 s against 873 s of CPU
march    tcq_max_ns, ss        2.08 (recorded)     2.0764              ``signoff sim``, 17.0 CPU minutes (new)
access   tcq_ns, tt, 0 C       1.29 (recorded)     1.2861              ``signoff sim``, both temperatures in
access   hold_ns, tt, 0 C      0.52 (recorded)     0.5227              5.1 CPU minutes (new)
access   tcq_ns, ss, 0 C                           2.0599              ``signoff sim``, both temperatures in
access   hold_ns, ss, 0 C                          0.8584              6.1 CPU minutes (new)
power    power_mw, tt          1.10 (recorded)     1.0971              ``signoff sim``, 3.5 CPU minutes (new)
=======  ====================  ==================  ==================  ==========================================

The first cut's figures marked as recorded are those that its README gave,
to the digits given there; its runs were not repeated. Device bypass alone
moved no output or capture crossing of the access bench by more than 0.09
ps (section 3.2). The wake figure changed meaning with the search (section
3.3) and again with the single trial (section 3.9), which gives its own
figures before and after.

5. Sign-off runs
================

``signoff run signoff/diereg.toml`` makes the spec runs below, on the
extracted slice. The minutes were printed by ``.ci/run`` in a clean clone
of commit 76256fe, on this 8-core machine with 23 GB free, so with four
runs side by side and nothing else on it. Each is the run's own time, from
its deck being written to its log being closed; each ngspice run has one
thread and a core of its own, so that is its CPU time. The whole sign-off,
timed by ``.ci/run``, took 195.7 CPU minutes (user and system, with every
child), its spec group 50.5 minutes of wall time and the whole CI 51.8.

==========================================  ====  =======  ===========================================================
Bench                                       Runs  Minutes  Each run
==========================================  ====  =======  ===========================================================
march                                       9     154.0    tt 17.5, ss 15.1, ff 16.4, sf 16.2, fs 17.7, sf samples
                                                           17.9 and 17.8, fs samples 17.8 and 17.6
standby                                     1     12.5     ff
wake                                        5     9.2      tt 1.6, ss 1.7, ff 1.8, sf 1.8, fs 2.3
access                                      2     5.4      ss 0 C 2.7, ss 70 C 2.7
wmargin                                     50    5.0      0.1 each, at ss
wmargin, write driver fault                 50    5.0      0.1 each, at ss (write_driver_long_pulldown)
power                                       1     3.7      tt
dynmargin                                   21    2.1      0.1 each, at ff
all                                         139   196.9    
==========================================  ====  =======  ===========================================================

The same design, in the clean-clone run of commit b2f5247 an hour
earlier on the same machine, took 241.5 CPU minutes (241.0 summed over the
runs, the march 185.2 at 18.7 to 21.6 a run), so the minutes of one run
move by about 20 % with the load that the host puts on the machine. A
third clean-clone run, of commit 9983510 (these records; no circuit, bench
or setting changed), took 182.2 CPU minutes, 184.7 summed over the runs:
march 146.5 (15.2 to 17.4 a run), standby 10.3, wake 7.7, access 4.4,
wmargin 5.0, the write driver fault 5.0, power 3.7 and dynmargin 2.1, and
48.4 minutes of CI wall time. The
slice's own configuration (``signoff run signoff/diereg_slice.toml``) adds
one dynmargin run of about 0.2 minutes and its drc, lvs and extraction, 14
s in all.

6. CI
=====

``.ci/run`` takes the cores and the free memory of its machine, within the
container's cgroup limits where they are set, builds with one make job a
core, and gives ``signoff run`` the smaller of the cores and one job for
every 5 GB of free memory. signoff's ``-j`` is the number of simulations
that run at once: ``signoff sim ... access --corner tt -j 1`` ran the 0 C
and 70 C runs one after the other, and ``-j 2`` both at once. A 2-core
machine therefore runs two simulations at a time, and the spec runs take
about half their CPU minutes in wall time there. After the sign-off,
``.ci/run`` prints the minutes of every run and the CPU time of the whole
``signoff run``.

7. Budget
=========

The sign-off is planned at 160 CPU minutes, so that a 2-core machine runs
it in about 80 minutes, and it takes 197 (185 and 241 in the other two
runs). The
march alone takes 154: nine whole-macro runs of 591 ns, each 15.1 to 17.9
minutes with four runs side by side, against the 14 planned. The other
benches add up to 43 minutes and meet their own budgets (access 2.7
minutes a run against 3, the one-column wake 1.6 to 2.3 minutes).

Four attempts on the march are recorded above: the start from the cell
contents (section 3.1) and device bypass (3.2), which were kept and cut a
lone tt run from 1211 s to 873 s; the step bound and tolerances (3.4), each
of which either moved a figure by more than 1 % or saved nothing; and the
coupling capacitors of the extracted slice (section 1), which do not cost
the 10 % that the extraction adds. Runs side by side also cost more than a
run alone: the tt march took 873 s alone on the schematic, and on the
extracted slice 23.9 minutes beside a standby run with other work on the
machine (``signoff sim signoff/diereg.toml march --corner tt --samples 0
-j 2``) and 17.5 minutes as one of four in CI. The march's step bound of
0.1 ns is what holds its clock to output within 1 % at ss: 0.2 ns moved it
by 1.4 %. Not yet tried are a bound between the two (0.15 ns), and the
share of a run's time that each of its 6304 devices costs by carrying its
own copy of the binned model, which the kit's combined models and the
sign-off tool's start-up file set, not the project. The row stays in the
pending list (sign_off_cpu_minutes) with 184.7 minutes, from the third
run, as its best figure.

7.1 With the model, the logic and the flow
------------------------------------------

The clean-clone CI run of commit 2b86629 added the model bench at five
corners, the Icarus testbench, the OpenROAD flow and two more planted
faults. It passed in 4356 s on 8 cores, and the sign-off took 272.9 CPU
minutes by the time of its command. The following table gives the printed
run minutes summed by bench.

================================  =======
Bench                             Minutes
================================  =======
march (9 runs)                    183.5
standby                           16.1
wake (5 runs)                     13.8
write driver fault (wmargin)      9.5
access (2 runs)                   6.9
wmargin (50 samples)              6.0
power                             5.9
dynmargin (21 runs)               2.9
Sum                               244.6
================================  =======

The CI print reads each run's deck and log, so the model bench, which is a
command with its own decks, is not in the table. It took 16.9 CPU minutes
at the five corners in the ``make model-params`` run, and 4.0 minutes at
ss under the word line driver fault. The march took 183.5 minutes here
against 146.5 in the run of 9983510 on the same circuits, so the machine's
load moves it by about a fifth. The budget row stays open.

8. Two-core sign-off
====================

The clean-clone CI run of commit df918df (the march of section 3.15) was
run whole on two cores, as a machine with two cores runs it: ``taskset -c
0,1 sh .ci/run`` in a fresh clone with CI=true, an empty HOME and the
locked limits beside it. ``.ci/run`` exited 0 after 5158 s (86.0 minutes),
against 103.5 minutes for commit c861450 in the same setting. It ran two
simulations at a time. The whole ``signoff run signoff/diereg.toml`` took
166.2 CPU minutes, against 201.0, and the slice configuration passed. The
diereg configuration ended SIGNOFF OPEN with flow_setup its only failing
item, as before. The march gave 0 bit errors in 68 reads at every corner
and in every mismatch sample. Its two-core wall time is half the sign-off
CPU time plus 2.9 minutes. Two cores now finish CI within the 100 minutes that
landing needs, so the pending row sign_off_cpu_minutes is removed.

The following table gives the minutes that ``.ci/run`` printed for each
run, summed by bench, beside those of commit c861450.

=========================================  ====  ============================================  =======  =======
Bench                                      Runs  Each run (df918df)                            df918df  c861450
=========================================  ====  ============================================  =======  =======
march                                      9     tt 12.4, ss 11.6, ff 12.9, sf 13.1, fs 13.5,  114.1    145.1
                                                 sf samples 13.5 and 12.3, fs samples 12.5
                                                 and 12.3
model                                      5     tt 3.5, ss 3.6, ff 3.9, sf 3.7, fs 4.2        18.9     20.9
standby                                    1     ff 6.2                                        6.2      6.4
access                                     2     ss 0 C 3.0, ss 70 C 3.0                       6.0      6.2
wmargin                                    51    0.1 each, at ss                               5.1      5.1
power                                      1     tt 4.3                                        4.3      5.0
word line driver fault (model)             1     ss 4.2                                        4.2      4.3
wake                                       5     0.5 to 0.6 each                               2.6      2.8
dynmargin                                  21    0.1 to 0.2 each, at ff                        2.5      2.9
flow                                       1     1.6                                           1.6      1.6
write driver fault, latch phase fault      2     0.1 and 0.0                                   0.1
All                                        100                                                 165.7
=========================================  ====  ============================================  =======  =======

The c861450 column gives the figures that its two-core run printed, by
bench, as the design review records them. The march's 31.0 minutes are
the whole cut. The other benches ran the same decks, and their minutes
moved with the load of the run beside them, by 2.0 minutes for the five
model runs together and by at most 0.7 for any other bench.

8.1 Budget a run
----------------

The table of the plan's simulation time budget is rebuilt from this run.
Each line gives the minutes that a run of the bench is budgeted for from
now on, a little above the slowest run measured here. The budgets add up
to 183.9 CPU minutes against a limit of 185 sign-off CPU minutes, which
keeps CI's two-core wall time within 100 minutes with room for about one
long run ending alone, so a new run must come with a cut of its own
cost. The standby run keeps the
6 minutes that the plan gave it, which its 6.2 minutes still miss (pending,
standby_run_time).

==================================  ======  ====  ============  =============
Run                                 Cycles  Runs  Budget a run  Budget (min)
==================================  ======  ====  ============  =============
march                               36      9     14.0          126.0
model (block benches, reference)    3       5     4.5           22.5
access                              6       2     3.2           6.4
standby                             14      1     6.0           6.0
power                               13      1     4.5           4.5
word line driver fault (model)      3       1     4.5           4.5
wake (one column)                   2       5     0.7           3.5
wmargin                             one     51    0.1           5.1
dynmargin                           one     21    0.15          3.2
flow                                        1     2.0           2.0
write driver and latch faults               2     0.1           0.2
All                                                             183.9
==================================  ======  ====  ============  =============

8.2 Read stacks at 1.80 um
--------------------------

The clean-clone CI run of commit 16da58a (read stacks at 1.80 um, footers
at 3.60 um, the read word line driver resized for their load) ran on all 8
cores with four simulations at a time, in a fresh clone with CI=true, an
empty HOME and the locked limits beside it. It added no run. ``.ci/run``
exited 0 after 2878 s (48.0 minutes), and the whole ``signoff run
signoff/diereg.toml`` took 172.7 CPU minutes, within the 185 of the
budget. A blockleak run and a readpath run, stopped after a minute, shared
the machine for part of its march. It was not run on two cores. The following table gives the minutes
that it printed for each run against the budget of section 8.1.

==================================  ====  ==========================================  =====  ======
Run                                 Runs  Each run                                    Sum    Budget
==================================  ====  ==========================================  =====  ======
march                               9     tt 13.3, ss 12.6, ff 12.9, sf 12.9, fs      116.4  126.0
                                          12.8, sf samples 13.0 and 12.9, fs
                                          samples 13.0 and 13.0
model (block benches, reference)    5     tt 4.2, ss 4.4, ff 3.9, sf 3.7, fs 4.5      20.7   22.5
access                              2     ss 0 C 3.1, ss 70 C 3.1                     6.2    6.4
standby                             1     ff 7.0                                      7.0    6.0
power                               1     tt 4.8                                      4.8    4.5
word line driver fault (model)      1     ss 4.0                                      4.0    4.5
wake (one column)                   5     0.5 to 0.6 each                             2.8    3.5
wmargin                             51    0.1 each, at ss                             5.3    5.1
dynmargin                           21    0.1 each, at ff                             2.6    3.2
flow                                1     1.1                                         1.1    2.0
write driver and latch faults       2     0.1 and 0.1                                 0.2    0.2
All                                 100                                               171.1  183.9
==================================  ====  ==========================================  =====  ======

Every bench but three kept within its budget. The standby run took 7.0
minutes against 6.0 (pending, standby_run_time), the power run 4.8 against
4.5 and the 51 wmargin runs 5.3 against 5.1. They ran beside three others
here, where the two-core run of
section 8 ran two at a time, and the machine's load moves a run's minutes
by up to a fifth (section 7.1), so these figures do not show that the wider
stacks slowed them. The whole sign-off stays 12.3 minutes under the 185.

A second clean-clone CI run, of commit dfa295b (the same circuits and
testbenches with these records), on the same machine with no other
simulation beside it and in the same setting, exited 0 after 3000 s and took 179.7 CPU minutes. Its march runs
took 12.7 to 14.2 minutes (tt 14.2, over the 14.0 of its budget), the model
runs 4.3 to 4.6, standby 7.1 and power 5.0. The same decks thus moved by
7.0 CPU minutes between two runs on the same machine, and the sign-off
keeps 5.3 minutes of room under the 185 at the slower of the two.

8.3 Pin timing for a same-edge pipeline
---------------------------------------

The clean-clone CI run of commit 90f40ba (the input delay cells in the
control logic, the march at each corner's input hold, the access bench at
ff at both temperature ends for the output hold row, the power bench
averaged over four cycles) ran on all 8 cores with four simulations at a
time, in a fresh clone with CI=true, an empty HOME and the locked limits
beside it. Its ``.ci/run`` exited 1 after 3046 s, because the patches of
two planted faults no longer applied to the schematics, whose device notes
had been shortened; every spec row passed. The whole ``signoff run
signoff/diereg.toml`` took 194.2 CPU minutes without those two fault runs
(the word line driver fault reruns the model bench at ss, about 5
minutes). The following table gives the minutes that it printed for each
run against the budget of section 8.1.

==================================  ====  ==========================================  =====  ======
Run                                 Runs  Each run                                    Sum    Budget
==================================  ====  ==========================================  =====  ======
march                               9     tt 14.6, ss 13.7, ff 14.5, sf 14.9, fs      128.5  126.0
                                          13.4, sf samples 14.5 and 14.8, fs
                                          samples 13.6 and 14.5
model (block benches, reference)    5     tt 5.1, ss 5.2, ff 5.5, sf 4.8, fs 5.1      25.7   22.5
access                              4     ss 0 C 3.4, ss 70 C 3.3, ff 0 C 3.5,        13.5   6.4
                                          ff 70 C 3.3
standby                             1     ff 8.0                                      8.0    6.0
power                               1     tt 3.1                                      3.1    4.5
wake (one column)                   5     0.6 to 0.8 each                             3.4    3.5
wmargin and dynmargin               72    0.1 to 0.2 each                             8.7    8.3
flow                                1     1.3                                         1.3    2.0
==================================  ====  ==========================================  =====  ======

Every run of the same decks was slower than in the runs of section 8.2:
the march by 7 to 15 %, the model bench by 13 to 30 % and the access runs
at ss by 8 %. The march at tt took 12.7 CPU minutes on the same commit's
deck as one of three runs outside CI, against 14.6 here, and 13.3 and
14.2 in the two runs of section 8.2, so most of the rise follows the load
of the host. The input delay cells add 31 kit cells to the 5920 devices of
a run, and their share was not separated from the host's.

Three cuts were tried against the two new access runs (about 6.8
minutes). The power bench now averages four cycles in place of ten, two
periods of its alternating data, which cut its run from 4.8 to 3.1
minutes and moved the supply power from 1.390 to 1.412 mW (+1.6 %, well
within its 2.5 mW limit). It was kept. The access pattern with two reads
in place of four failed its own measurement, because the first read after
reset finds every output already at 0, so no bit shows a falling edge
until the third read. It was not kept, and three reads would save about one
cycle in six. The model bench's whole-macro read at a 0.1 ns step bound in
place of 0.05 ns took 76 s against 104 s at ss, but moved its output hold
from 0.914 to 0.896 ns (-2.0 %), past the 1 % rule of section 3.4. It was
not kept. The sign-off therefore stays above the 185 CPU minutes of
section 8.1, and the row sign_off_cpu_minutes is back in the pending list
with the figure of the final run.

A second clean-clone CI run, of commit c162fae (the fault patches rebased
on the schematics and the records of the run above, no circuit or bench
changed), on the same machine in the same setting, exited 0 after 3120 s
with SIGNOFF PASS on both configurations. Its sign-off took 187.9 CPU
minutes with all three fault runs (the word line driver fault 4.5). The
march runs took 11.8 to 15.4 minutes (tt 12.4, ss 11.8, ff 12.2, sf 12.5,
fs 12.7, sf samples 13.5 and 13.4, fs samples 12.8 and 15.4), the model
runs 4.8 to 5.7, the four access runs 3.2 to 3.5, standby 8.3, power 3.2,
the wake runs 0.6 to 1.0, and the 52 wmargin and 21 dynmargin runs 5.5 and
2.6. The sign-off stays 2.9 minutes above the 185 of section 8.1
(pending, sign_off_cpu_minutes).

8.4 The runs in the history
---------------------------

Commits 16da58a, dfa295b, 90f40ba and c162fae of sections 8.2 and 8.3,
and the commits e5b22e2 and a4cf2d7 that followed them, were made in a
working copy whose hand-in was cut off, so none of them is in the history.
Their work is in commit 53c8bfd, whose tree is that of a4cf2d7. The
clean-clone CI run of a4cf2d7 exited 0 after 2998 s with 181.9 sign-off
CPU minutes. The figures that sections 8.2 and 8.3 give for those runs
stand as records of those runs. The other documents now cite the run
below.

The clean-clone CI run of commit 958f251 (the decks of 53c8bfd, with the
model bench's reference saving every output and measuring the output hold
over all 32, which adds measurements but no simulated cycle) ran on all 8
cores with four simulations at a time, in a fresh clone with CI=true, an
empty HOME and nothing beside it, with no other simulation on the machine.
``.ci/run`` exited 0 after 2766 s (46.1 minutes) with SIGNOFF PASS on both
configurations and the three planted faults caught, and the whole
``signoff run signoff/diereg.toml`` took 164.9 CPU minutes, 20.1 under the
185 of section 8.1. It was not run on two cores. The following table gives
the minutes that it printed for each run against the budget of section 8.1.

==================================  ====  ==========================================  =====  ======
Run                                 Runs  Each run                                    Sum    Budget
==================================  ====  ==========================================  =====  ======
march                               9     tt 11.8, ss 11.5, ff 11.6, sf 11.8, fs      109.1  126.0
                                          12.1, sf samples 13.2 and 13.0, fs
                                          samples 12.2 and 11.9
model (block benches, reference)    5     tt 3.8, ss 4.0, ff 4.1, sf 3.7, fs 4.1      19.7   22.5
access                              4     ss 0 C 2.8, ss 70 C 3.0, ff 0 C 2.9,        11.3   6.4
                                          ff 70 C 2.6
standby                             1     ff 6.4                                      6.4    6.0
power                               1     tt 2.6                                      2.6    4.5
word line driver fault (model)      1     ss 4.0                                      4.0    4.5
wake (one column)                   5     0.5 to 0.6 each                             2.6    3.5
wmargin                             51    0.1 each, at ss                             5.1    5.1
dynmargin                           21    0.1 each, at ff                             2.1    3.2
flow and logic                      2     0.9 and 0.0                                 0.9    2.0
write driver and latch faults       2     0.1 and 0.0                                 0.1    0.2
All                                 102                                               163.9  183.9
==================================  ====  ==========================================  =====  ======

The two access runs at ff exceed section 8.1's budget for the access bench
by 4.9 minutes here. The power bench's cut to four cycles (section 8.3)
brought its run from 4.8 minutes to 2.6 to 3.2. With four access runs at
3.2 minutes and the power run at 3.5, a little above its slowest since the
cut, the budgets of section 8.1 add up to 189.3 minutes, 4.3 above the 185.
The runs of the same decks took 181.9 (a4cf2d7), 187.9 (c162fae) and
164.9 CPU minutes (here), so the sign-off meets the 185 on a quiet host and
missed it by 2.9 minutes on a loaded one. At 187.9 minutes two cores would
take about 97 minutes by the rule of section 8, within the 100. The pending
row sign_off_cpu_minutes is removed on this run's figure. The standby
run's 6.4 minutes still miss its 6.0 (pending, standby_run_time).

A second clean-clone CI run, of commit 7b58b75 (the figures and records of
the run above, with the model's parameters written from it; no deck
changed), on the same machine in the same setting but with the
locked limits beside the clone, exited 0 after 2814 s (46.9 minutes) with
SIGNOFF PASS on both configurations, the lock comparison passed and the
three planted faults caught. Its sign-off took 170.0 CPU minutes, 15.0
under the 185, and every spec figure equalled that of the run above. The
march runs took 11.7 to 13.2 minutes (tt 12.2, ss 11.7, ff 12.1, sf 12.1,
fs 11.8, sf samples 12.8 and 13.2, fs samples 12.2 and 12.9, 111.0 in
all), the model runs 3.9 to 4.7 (22.1), the four access runs 2.7 to 3.0
(11.3), standby 6.4, power 2.8, the word line driver fault 3.8, the wake
runs 0.5 to 0.7 (2.9), the 51 wmargin and 21 dynmargin runs 5.1 and 2.2,
and the flow 1.2.

A third, of commit ce73685 (the record above, no deck changed), in the same
setting with the locked limits beside the clone, exited 0 after 2756 s
(45.9 minutes) with SIGNOFF PASS on both configurations, the lock
comparison passed, the three planted faults caught and every spec figure
equal to that of the first. Its sign-off took 165.7 CPU minutes: the march
111.8 (11.3 to 12.8 a run), the model 19.6, the four access runs 11.0,
standby 6.0, power 2.3, the word line driver fault 3.6, the wake runs 2.5,
the wmargin and dynmargin runs 5.1 and 2.1, and the flow 1.0. The standby
run took the 6.0 minutes of its budget here and 6.4 in the two runs
before, so its pending row stays.

A fourth, of commit aebe04c (the record above, no deck changed), in the
same setting, exited 0 after 2786 s (46.4 minutes) with SIGNOFF PASS on
both configurations, the lock comparison passed, the three planted faults
caught and every spec figure equal to that of the first. Its sign-off took
165.0 CPU minutes: the march 107.0 (11.2 to 12.4 a run), the model 21.0,
the four access runs 11.7, standby 6.2, power 2.5, the word line driver
fault 4.3, the wake runs 2.6, the wmargin and dynmargin runs 5.1 and 2.3,
and the flow 1.1.

A fifth, of commit 15f3b5e (records only), exited 0 after 2848 s with
171.7 sign-off CPU minutes and a standby run of 6.3 minutes.

A sixth, of commit 8a45fdf (the model's control registers cleared under a
reset held from time zero, and two document corrections; no ngspice deck
changed), in the same setting with the locked limits beside the clone,
exited 0 after 3588 s (59.8 minutes) with SIGNOFF PASS on both
configurations, the lock comparison passed, the three planted faults
caught and 506 tests passed. ``make results`` on its run wrote the results,
README and datasheet tables byte for byte as they stand, so every spec
figure equals that of the first. Its sign-off took 218.7 CPU minutes, 33.7
over the 185: the march 145.9 (15.2 to 17.1 a run), the model 27.7, the
four access runs 14.6, standby 7.6, power 3.3, the word line driver fault
4.7, the wake runs 3.1, the wmargin and dynmargin runs 5.5 and 2.3, and
the flow 1.3. Every bench took about 1.3 times its minutes in the first
run, and the power bench alone on the same machine after the CI run
(``signoff sim signoff/diereg.toml power --corner tt -j 1``) took 3.3
minutes against 2.3 to 2.8 in the runs above, so the machine ran slower
that day on the same decks. The pending row sign_off_cpu_minutes stands
again on this run's figure.

9. Testbench drivers
====================

The datasheet gives its timing at the macro pins, while the testbenches
apply their stimuli at ideal sources. Every input reaches its pin through a
kit buffer (clkbuf_8 on ``clk``, buf_2 on the others), and the setup and
hold that a testbench applies are timed at the sources. At ss the buffers'
delays from source to pin are 0.29 ns on ``clk`` and 0.20 ns on a data
input, so at the pins a data input's setup is 0.09 ns longer and its hold
0.09 ns shorter than at the sources.

The wake testbench raises ``fen`` one setup time before the wake edge at the
sources. The buffer on ``clk`` is slower than the one on ``fen``, so the lead
of ``fen`` at the pins, which the datasheet's wake table gives, exceeds the
setup. The testbench runs the extracted slice in the one-column level of
section 3.3, with the full load of the footer enable buffers. The march
keeps its 0.15 ns step bound and the access and wake testbenches their
0.05 ns bound (section 3.15), and every standby figure is taken at a gmin
of 1 fS (leakage document, section 8.1).
