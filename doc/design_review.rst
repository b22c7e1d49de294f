..
   ============================================================================
   design_review.rst : review findings and what covers them
   ============================================================================

=====================
diereg design review
=====================

1. Findings on the plan
=======================

The plan was reviewed before any circuit was designed, by reading and
arithmetic only. The table below keeps each finding with its failing case,
its severity, the fix in the design and the bench, figure or test that
covers it. A finding whose cover is not built yet is marked open, and its
row stands in the pending list that CI prints.

=====  ========  ==========================================================  ==========================================================  ==============================================================
Item   Severity  Failing case                                                Fix                                                         Covered by
=====  ========  ==========================================================  ==========================================================  ==============================================================
O1     high      qa falls to 0 after each rising edge while the global       qa and qb are valid from tcq until the output hold time     access bench prints hold_ns; the march holds each output
                 bit line evaluates, so "held until the next read" is false  after the next edge                                         at a valid level across a flip-flop's capture window at the
                                                                                                                                         next edge, at every corner
O2     medium    write drivers release the bit lines to the supply before    write drivers drive only while the write is armed in the    march (every corner); port B reads the word written in the
                 the write word line falls, a read disturb on the written    low phase and float otherwise (diereg_wrdrv, diereg_wren)   cycle before
                 cell
O3     medium    dynamic-node margin taken at the inverter, which switches   inverter threshold set no lower than the NAND2's single     dynmargin prints margin_mv, vth_inv_mv and vth_nand_mv; the
                 below the NAND2 that passes the signal                      input threshold                                             extracted slice at ff gives 930.2 mV and 914.6 mV (slice
                                                                                                                                         configuration, dynmargin at ff)
O4     high      after reset qa, qb, wa_q and wd_q are unknown, so           rst_n clears every control register and holds every word    every transistor bench starts with a reset cycle; the
                 logic_reset cannot pass                                     line low                                                    Icarus reset test (logic bench, unknown_outputs 0)
O5     medium    the march put both ports on one word, left port A without   march defined as MATS+ with a closing read, port B on the   tests/pattern.test; march bench
                 an address and scored power-up contents                     word written before, unwritten words not scored
L1     high      fen as a direct control cut reads, armed writes in standby  fen passes a latch transparent while clk is low; a write    standby bench (fen falls after a write edge, one more edge
                 and cleared outputs                                         needs we and fen high at its edge                           with we high and fen low, read back after wake)
L2     high      reset leaves the outputs unknown                            as O4                                                       as O4
L3     medium    rows meant for the extracted slice could pass on the        those rows carry cell diereg_slice, which is listed as a    diereg_slice is drawn and listed with its layout, so tcq,
                 schematic                                                   cell only once drawn                                        dyn_margin, dyn_margin_mismatch and model_tcq run on its
                                                                                                                                         extraction
L4     medium    the array never ran with mismatch                           march_mismatch at sf and fs with two fixed-seed samples     march_mismatch row; the march prints tcq_max_ns
                                                                             each
L5     low       the wake figure measured fen setup, not a valid read        wake_ns runs from fen rising to the first read's output at  wake bench
                                                                             half supply
B1     high      word line drivers and decoders leak about twice their       hvt on every pfet off in standby, decoders near a stage     devleak table; block standby currents and budget in the
                 budget                                                      ratio of 4, budget rebuilt block by block                   leakage document; standby row at ff
B2     high      a 90-cycle march costs 14 to 36 minutes a corner            march of 43 edges from a preload of its first element's     CPU times in the simulation time document
                                                                             writes, .ic preload where no write is tested, KLU solver
B3     medium    wrong leakage scaling from the Liberty corner               device leakage table measured at ff, 1.98 V and 70 C        devleak bench
B4     medium    clock to enable path budgeted at half the kit's delay       port enable is a hand-written level (diereg_rden) and the   read-path stage budget at ss, 0 C and 70 C in the timing
                                                                             output latch is custom (diereg_gbl)                         document
B5     low       precharge overlapped the word lines and the global bit      word lines fall before the local precharge turns on (delay  power bench
                 line pulldown                                               pair in diereg_rden)
=====  ========  ==========================================================  ==========================================================  ==============================================================

2. Cases from a second reading
==============================

A second reading of the plan gave three more cases. The table below keeps
each one that held for the plan, with the shortest run or test that shows
the design as built.

=====  ========  ==========================================================  ==========================================================  ==============================================================
Item   Severity  Failing case                                                Fix                                                         Covered by
=====  ========  ==========================================================  ==========================================================  ==============================================================
R1     high      fen lowered just after a write's edge cuts the write word   the write word line is gated by we_q, the low phase of      standby bench: fen falls 1 ns after the write edge of word 5,
                 line short through fen_l, so the write is lost              clk and rst_n, not by fen_l, so an armed write completes    one more edge with we high and fen low, every word read back
R2     medium    with fen low and clk running, the output latch opens on     the latch enable is clk AND fen_l, forced open while        standby bench: the edge with fen low is scored, so qa and qb
                 precharged global bit lines and clears qa and qb            rst_n is low (diereg_rden)                                  must still hold the word read before
R3     medium    a read address 0.2 ns before the edge passes the latch but  input setup 1.0 ns and hold 1.0 ns, taken at the pins and   the march applies every input at exactly those limits, with
                 reaches the decoder after the port enable, so the old       covering latch, predecoder and NAND2; the datasheet gives   the complement between windows, at every corner; the model
                 word line starts to rise                                    them                                                        checks both windows (logic bench); the flow's SDC takes them
                                                                                                                                         and misses setup at the slow Liberty (open, flow_setup)
=====  ========  ==========================================================  ==========================================================  ==============================================================

3. Findings on the first cut
============================

The first cut was reviewed against its own runs. The table below keeps each
finding with its case, severity, fix and the run that covers it.

=====  ========  ==========================================================  ==========================================================  ==============================================================
Item   Severity  Failing case                                                Fix                                                         Covered by
=====  ========  ==========================================================  ==========================================================  ==============================================================
D1     high      standby entered by stopping the clock low right after an    every pfet that any standby entry leaves off is hvt:        blockleak at ff gives 31.1, 31.5 and 32.3 nA after a read,
                 armed write holds the write word line and the write         diereg_wren XM2P, XM3P, XMEAP, diereg_wldrvw XM1P and       an armed write and under reset; the standby bench enters all
                 drivers on, about 13 um of off pfet_01v8 across the         diereg_rden XM5P; write release order kept                  three in one run (standby at ff) and prints each; the march
                 supply (0.3 to 0.4 uA); rst_n held low does the same to                                                                 at ss and ff re-shows the write ordering
                 diereg_rden XM5P
D2     high      the LVS reference of the slice held ideal capacitors, two   spice/diereg_slice.spice holds devices only; the column     slice configuration: drc and lvs pass (90 devices, 34 ports);
                 on internal virtual grounds, which fail LVS                 and array levels keep only the wire that the slice does     every array bench simulates the extraction
                                                                             not supply
D3     high      dynmargin ended its window 4.75 ns after the word line      the window runs 5 ns after the word line crossing and       dynmargin prints window_ns and aggressor_mv (port B's line
                 crossing and held port B's line precharged, so the          port B's line discharges beside port A's in the same run    at the window's end, 0.04 mV at ff)
                 coupling of the two side-by-side lines was not seen
D4     medium    under mismatch the inverter threshold came from a copy      the threshold is a dc sweep of the node itself through      dyn_margin_mismatch (20 samples at ff)
                 of the inverter with its own draw, not from the inverter    its own inverter, with the same mismatch draw
                 on the node
D5     high      a whole-macro run paid about 3 minutes of netlist and       transient from the cell contents (uic), device bypass,      the CPU minutes of every spec run in the simulation time
                 operating point, and the spec runs took about 236 CPU       one-column wake bench, coarser threshold sweep, standby     document, from the clean-clone CI run it names: 197 with the
                 minutes, too many for 2 cores in 120 minutes                forcing q only, CI jobs from cores and memory               extracted slice, against 160; 164.9 in the clean-clone CI run
                                                                                                                                         of commit 958f251 (simulation time document, section 8.4),
                                                                                                                                         where the row sign_off_cpu_minutes left the pending list;
                                                                                                                                         218.7 in that of commit 8a45fdf on a machine that ran every
                                                                                                                                         bench about 1.3 times slower, so the row is open again
=====  ========  ==========================================================  ==========================================================  ==============================================================

4. Review of the model, the logic and the flow
==============================================

The timed model, its testbench, the control logic's layout flow and the
last two planted faults were reviewed against their own runs. The table
below keeps each case with its severity, the fix or the reason for none,
and the run that covers it. The model figures come from ``make
model-params`` (the model bench at all five corners, 16.9 CPU minutes), the
flow figures from ``signoff sim signoff/diereg.toml flow``, and the faults
from the sign-off's fault check in the clean-clone CI run named in the
datasheet.

=====  ========  ==========================================================  ==========================================================  ==============================================================
Item   Severity  Case                                                        Fix or reason                                               Covered by
=====  ========  ==========================================================  ==========================================================  ==============================================================
M1     high      the model must agree with the extracted transistors on      tcq is the sum of seven stages from block benches, each     model_tcq: 1.91 (tt), 3.05 (ss), 0.77 (ff), 2.62 (sf) and 1.03
                 clock to data out within 10 % at every corner               loaded by its next stage; the reference is one whole-macro  % (fs); the model is slower than the macro at every corner
                                                                             read of a 1 and a 0 on bit 15
M2     medium    a block bench with a short clock could not see a slow       every block bench runs at the 100 MHz clock with its 5 ns   failure note 29; the word line driver fault gives a model tcq
                 read, and a fault then ended the bench with no edge         high phase                                                  of 4.398 ns at ss instead of no figure
M3     medium    only bit 15 and port A are characterised, with no mismatch  the far column is the slowest and port B is the mirror      not covered: the near columns, port B's block path and
                 and at one supply and temperature a corner                  image of port A; written down in the model document         mismatch are not run by the model bench
M4     high      a read of the word written in the same cycle, fen low with  the model evaluates while clk and the latched fen are       logic bench: directed tests and 3000 random cycles for each of
                 the clock running or stopped, and reset must behave as the  high, writes in the low phase from registered we AND fen,   two seeds, five corners side by side, 0 failures
                 circuit does                                                and clears the outputs under reset
M5     medium    an input inside the 1.0 ns setup or hold window must not    the model marks the captured word or the written word       logic bench: one setup and one hold violation, each read back
                 read as valid data                                          unknown and counts the violation                            as unknown bits at every corner
M6     high      outputs unknown after reset, with the other inputs unknown  reset opens the output latches on precharged global bit     logic reset test: 0 unknown outputs, inputs unknown through
                 while the controller is itself in reset                     lines, and the store powers up holding levels               two resets, clock running
F1     high      the read address path through the transparent latch and     no fix found: the ports are unbuffered and no kit latch is  flow_setup: -0.395 ns at the slow Liberty (ss, 1.60 V, 100 C,
                 the predecoder does not fit the 1.0 ns input setup at the   faster (dlrtn_1, 2, 4 and dlxtn_1, 4 tried); the march at   derate 1.05); open in the pending list
                 kit's slow Liberty                                          1.0 ns setup passes on the transistors at every corner
F2     low       router violations, and hold at the fast corner              the flow repairs hold at both corners with a 0.1 ns margin  flow_route: 0 violations; flow_hold: 0.386 ns (fast), 0.453 ns
                                                                                                                                         (slow)
P1     high      a logic slip in diereg_ctrl: the latches open on the wrong  planted as a patch, not a switch                            fault ctrl_latch_phase, caught by logic_bench
                 clock phase
P2     high      a circuit slip that moves a model figure: the word line     planted as a patch; the model row at the specification's    fault wordline_driver_narrow_pullup, caught by model_tcq_limit
                 driver's pull-up drawn 0.6 um wide instead of 6.0 um        3.5 ns catches it at ss                                     (4.398 ns at ss, the macro 4.095 ns)
=====  ========  ==========================================================  ==========================================================  ==============================================================

5. Review of the drawn slice, the model and the flow
====================================================

The design as built was reviewed with short one-column runs at ff, 1.98 V
and 70 C and with a client datapath written against the datasheet and run
on the timed model at every corner. The revised plan was then reviewed
again for its pin timing, stack width, standby and simulation time. The
table below keeps each case with its severity, the fix or the reason for
none, and the run that covers it. A case marked open has its row in the
pending list that CI prints.

=====  ========  ==========================================================  ==========================================================  ==============================================================
Item   Severity  Failing case                                                Fix                                                         Covered by
=====  ========  ==========================================================  ==========================================================  ==============================================================
E1     medium    standby after a read or an armed write measured 57.8 and    every leakage bench at a gmin of 1 fS; each entry made      standby at ff: 41.5, 38.0 and 41.5 nA 1 us after a read,
                 69.7 nA against a block sum of about 31 nA, a tail of       from operation, its current stated 1 us after entry and     an armed write and reset entry, 30.1, 29.8 and 29.9 nA
                 nodes coupled below ground by the falling clock and         taken again at the end of a 10 us gap; the tail is a line   after 10 us, moving by at most 1.2 % over the last
                 footer enable, and 1 pS of gmin added about 5 nA            of the leakage budget                                       microsecond; blockleak at ff 31.0, 31.4 and 32.2 nA;
                                                                                                                                         leakage document, section 8
E2     medium    the read stack's 0.99 um came from an estimated load of     close the width as a loop through the extracted slice:      edchar at tt, three passes (0.99, 1.66, 1.80 um): the least
                 8.62 fF and a 72 ps edge, while the drawn slice gives       load and edge measured on the drawn design, width at the    product moved 2.2 % in the last, to 1.84 um, with 19.73 fF and
                 about 16.7 fF and a slower word line                        least energy-delay product, slice redrawn at 1.80 um        a 252.4 ps edge; wide-domino document, section 4; slice
                                                                                                                                         configuration SIGNOFF PASS and every row met in the
                                                                                                                                         clean-clone CI run of commit 958f251
E3     medium    the output hold is quoted at ss (0.910 ns), while ff gives  the access bench at ff at both temperature ends as well,    output_hold row (access at ff, 0 C and 70 C, at least the
                 0.46 ns                                                     the datasheet quoting the least hold over its runs with     longest input hold of 0.31 ns) and the tcq row at ss;
                                                                             the run that binds it                                       datasheet access table generated from the clean-clone CI run
                                                                                                                                         of commit 958f251
E4     low       the output inverter's threshold lies 22 to 27 mV below      the bench prints the margin to the higher of the two        dynmargin at nine crossings on the 1.80 um slice: 653.7 mV
                 the NAND2's at ss and sf, and the NAND2 passes the data     thresholds beside the specification's margin; the           to the higher threshold at its lowest (ss hot); crossings
                                                                             inverter is not resized                                     document, section 3.5
H1     high      a 1.0 ns input hold lets no kit flip-flop on the same       a 1.35 ns setup that counts the port enable delay, a hold   flow at both Liberty corners with 0.42 and 0.13 ns holds:
                 clock edge drive an input, and the flow misses the 1.0 ns   per corner, and a kit delay cell between each input and     worst hold or removal slack 0.051 and 0.032 ns, latched-
                 setup by 0.395 ns at the slow Liberty                       its register, placed by the flow before the clock tree and  address setup slack 0.076 ns (layout flow document, section
                                                                             by make ctrl in the simulated netlist; the capture scheme   3); march at every corner and mismatch sample at each corner's
                                                                             is unchanged, so no new review                              hold, ctrlhold at five corners (control logic document,
                                                                                                                                         section 5.2); failure note 36
H2     medium    the model's outputs stay unknown under a reset held from    reset acts on the level; the reset test starts with rst_n   logic bench case reset_from_zero and the reset test, 0
                 time zero                                                   low at time zero                                            failures at five corners (40 failures and 32 unknown outputs
                                                                                                                                         on the old model); model document, section 2
H3     medium    the model flags fen edges that the datasheet allows         fen takes the setup and hold of every input in the model    logic bench case fen_windows, 0 failures (45 on the old
                                                                             and the datasheet; standby may start once the hold after a  model); standby bench with fen falling 1 ns after the write
                                                                             write has passed, and the wake edge comes one setup after   edge, wake with fen one setup before the edge
                                                                             fen
H4     low       rst_n has no recovery or removal time                       recovery equal to the setup and removal equal to the        logic bench case pin_windows, 0 failures (60 on the old model,
                                                                             corner's hold, in the datasheet, the SDC and the model      a release 0.3 ns after the edge at tt among them); flow
                                                                                                                                         recovery and removal slack at both Liberty corners
H5     low       the model holds the old word 1.026 ns at ss, the datasheet  one output hold per corner from a whole-macro read: the     logic bench case output_hold, 0 failures (10 on the old
                 0.910 ns                                                    model takes the least hold over all 32 outputs of the       model); OUTPUT_HOLD_NS from 0.3837 (ff) to 0.8721 ns (ss), at
                                                                             model bench's reference read, and at ss and ff the least    ss and ff equal to the least of the access runs in the
                                                                             of it and the access runs at both temperature ends, which   clean-clone CI run of commit 958f251 (model document, section
                                                                             the datasheet gives                                         4); failure note 39
H6     low       a reset held from time zero and released before the first   rst_n reaches them through an always_comb copy falling at   reset test: 0 unknown outputs; failure note 41
                 edge leaves the model's control registers unknown           time zero
V1     high      a hold bound at ff but applied at every corner breaks the   the hold goal set per corner against a kit dfxtp_1's        march of the clean-clone CI run of commit 958f251 at 0.21
                 ss march, whose latches stay open longer                    fastest clock to output there (flopcq bench at the five     (tt), 0.31 (ss, sf) and 0.13 ns (ff, fs); flow at 0.42 and
                                                                             corners), and the march and the flow apply each corner's    0.13 ns
                                                                             own figure
V2     high      two cores give 240 CPU minutes in 120, and the sign-off     march of 43 cycles from a preload; kit buffer inputs and    two-core clean-clone CI and the run minutes in the simulation
                 took 260, the march alone 189                               a capture window in place of the 32 capture flip-flops;     time document, section 8
                                                                             one wake trial; standby from the cell contents; write
                                                                             driver fault on a one-run row
V3     medium    the stack-width figures contradict each other               width and excess taken from one evaluated curve             edchar at tt: the least product and the excess printed from
                                                                                                                                         one curve (wide-domino document, section 4)
V4     low       the wake edge came 25 to 81 ps after fen, which the         one trial a corner with fen one input setup (1.0 ns)        wake at the five corners: 2.402 (tt), 3.246 (ss), 2.061 (ff),
                 datasheet's setup forbids                                   before the edge                                             3.040 (sf) and 2.157 (fs) ns (one-column level, extracted
                                                                                                                                         slice)
=====  ========  ==========================================================  ==========================================================  ==============================================================

6. Review of the two-core sign-off run
======================================

A clean clone of the landed design was run whole on two cores, and its
march pattern was read against the MATS+ element list. The table below
keeps each case with its severity, the fix or the reason for none, and the
run or test that covers it.

=====  ========  ==========================================================  ==========================================================  ==============================================================
Item   Severity  Failing case                                                Fix                                                         Covered by
=====  ========  ==========================================================  ==========================================================  ==============================================================
C1     medium    port B read word 15 only as 5555 and word 0 only as AAAA,   one cycle between the elements reads word 15 on port B,     tests/pattern.test: every word read at both values on each
                 so a read stack of those 32 cells stuck at that value       one scored cycle after the last write reads word 0 on       port, and the ports on different words at every edge out of
                 passed; the eight closing reads re-read known values, and   port B, the other closing reads and the idle cycle after    reset (pattern-1.7, 1.9), failing on the 43-cycle pattern
                 both ports read word 0 at the closing edge                  reset are dropped, and the closing edge reads words 1 and   (pattern-1.10); march at every corner and sample, 0 bit errors
                                                                             14: 36 cycles                                               in 68 reads (simulation time document, section 8)
C2     low       a pending row quoted minutes from runs that shared the      each pending row quotes the last clean-clone CI with its    signoff/pending
                 machine (standby 8.2 to 9.6 against 6.4 in CI)              commit
C3     medium    the next changes add runs to a budget with 3.5 minutes      each new run comes with a cut of its own cost; the march    the 1.80 um read stacks added no run, and their CI took 172.7
                 left on two cores                                           cuts of section 3.15 of the simulation time document        CPU minutes (simulation time document, sections 8.1 and 8.2);
                                                                             leave room under the 185 CPU minutes                        open for the pin timing work
=====  ========  ==========================================================  ==========================================================  ==============================================================
