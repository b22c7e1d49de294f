..
   ============================================================================
   wide_domino.rst : read stack width at the energy-delay optimum
   ============================================================================

=====================================
diereg wide-domino stack width
=====================================

1. Design
=========

Each read port of a diereg half-column slice has one local bit line with
eight read stacks (n = 8). A stack is two nfet_01v8 devices in series. The
top gate is on the read word line and the bottom gate on the cell's storage
node q. The eight stacks share one nfet_01v8 footer, which is off in standby
and on while reading. The local bit line also carries a precharge pfet, a
keeper pfet and an output inverter, and it drives one input of the NAND2
that merges the two local bit lines of a column.

The stack width is set at the energy-delay optimum of the wide-domino model
in K. T. C. Kwong, "Design of a Robust, Low-Leakage Register File for
Sub-130nm Technologies", MASc thesis, University of Waterloo, 2004 (the
reference thesis, Section 4.4.1 and Appendix B), with the load that the
drawn slice puts on the line. The drawn width is **1.80 um** for n = 8,
within 2.2 % of the optimum of its own extracted load (1.84 um). The footer
is twice the stack width, 3.60 um, and the read word line driver is sized
at its stage ratio of 1.5 for the load that the wider stacks give.

2. Model
========

2.1 Delay and energy
--------------------

The dynamic node capacitance grows with the width W of every stack on the
line, while only the one selected stack discharges it. The evaluation delay
and the switched energy of the model are

.. math::

   t_{pHL} = s \, t_T + \frac{(n K_{GD} W + C'_L) \, V_{DD}}{2 K_I W},
   \qquad
   s = \frac{1}{2} - \frac{1 - V_T / V_{DD}}{1 + \alpha}

.. math::

   E = V_{DD}^2 \left( C'_L + (n K_{GD} + K_G) \, W \right)

where the first delay term is the part of the word line edge that passes
before the stack conducts, and the second is the time to discharge the node
to half the supply. Short-circuit and leakage energy are left out.

2.2 Optimum width
-----------------

The width is the least point of the energy-delay product t\ :sub:`pHL` E,
evaluated on a 0.01 um grid from 0.42 to 3.00 um. Its closed form is

.. math::

   W_{EDP} = \frac{C'_L}{\sqrt{(n K_{GD} + K_G)
             \left( s \, t_T \, 2 K_I / V_{DD} + n K_{GD} \right)}}

and the grid point agrees with it to the grid. The thesis's Equation 4.19,
C'\ :sub:`L` / (s t\ :sub:`T` 2 K\ :sub:`I` / V\ :sub:`DD` + n K\ :sub:`GD`),
assumes that the stacks' own capacitance dominates the node. On the drawn
slice the fixed load is twice that of the stacks (19.7 fF against 9.7 fF),
so Equation 4.19 gives 1.15 um, where the product is 5.4 % above its least
value. It is printed for comparison only. Both forms fall as the fan-in
grows.

The keeper cannot be 3 % of the pulldown width in this kit, so it is a fixed
device and its drain is part of C'\ :sub:`L`, not of the n K\ :sub:`GD`
term as in the thesis.

The symbols are listed in the following table.

=================  ==========================================================
Symbol             Meaning
=================  ==========================================================
W                  Width of each stack device (um)
n                  Stacks on the local bit line
K_I                Current per um of a two-high stack over its footer, all
                   gates and the bit line at the supply
K_GD               Bit line capacitance per um of one unselected stack
K_G                Gate capacitance per um of nfet_01v8
C'_L               Load on the local bit line other than the stacks
t_T                Read word line edge, (t90 - t10) / 0.8
V_T, alpha         Alpha-power fit of the stack current against word line
                   voltage
V_DD               Supply
=================  ==========================================================

3. Constants
============

The device constants come from kit device models at the typical corner
(tt, 1.8 V, 25 C), as in the thesis, which also extracts them at one corner.
The load and the edge come from the drawn design in the same run. The
characterisation bench holds three parts:

* kit devices for K\ :sub:`I`, K\ :sub:`GD`, K\ :sub:`G` and the
  alpha-power fit,
* the extracted slice with the merge block's NAND2 and the column's 0.45 fF
  of wire to it, whose local bit line is pulled from the supply to half
  supply in 0.2 ns with every stack off, its cell node high and its footer
  on, while the other port's line stays at the supply, so that its coupling
  counts whole,
* the macro's read word line: clock buffer, port enable, the 16 final
  decoders, the word line driver and 16 columns of extracted slices, as the
  model bench's word line stage holds them.

The bench is run with

.. code-block:: sh

   signoff sim signoff/diereg.toml edchar --corner tt --samples 0 -j 1 --out FOLDER

which prints the bench's figures and then the script's
(``tclsh meas/edopt.tcl`` on the run's log and the extracted netlist beside
it). The script takes C'\ :sub:`L` as the line's measured capacitance less
n K\ :sub:`GD` W at the drawn width, which it reads from the netlist. The
device constants of the last pass are listed in the following table.

======================  ============  ==========================================
Constant                Value         Extraction
======================  ============  ==========================================
K_I                     198.9 uA/um   Stack current at 0.42, 0.6, 0.8 and 1 um
                                      with a footer of the same width, fitted
                                      through the origin
K_GD                    0.677 fF/um   Charge from the top drain of an off stack
                                      as the bit line falls from 1.8 V to
                                      0.9 V, cell node high, same widths
K_G                     1.258 fF/um   nfet_01v8 gate charge over 0 to 1.8 V,
                                      same widths
V_T                     0.755 V       Fit of the 1 um stack current at 0.5 to
                                      1.0 of the supply, 1.2 % rms
alpha                   1.012         Same fit
======================  ============  ==========================================

The stack current per um rises with width, from 180.5 uA/um at 0.42 um to
206.9 uA/um at 1 um. The fitted V\ :sub:`T` is that of the top device with
its source lifted by the bottom device and the footer, which is why it lies
well above the device threshold.

4. Loop through the layout
==========================

The width was closed as a loop: the load and the edge of the drawn slice,
then the width, then the slice redrawn and extracted again, until the width
moved by less than 5 % between two passes. Each pass redraws the read
stacks and the footer (``stack_width`` in layout/diereg_slice.tcl, the cell
and local bit line schematics) and sizes the read word line driver for 16
stack gates and 74 um of wire at a stage ratio of 1.5. Every pass is one run
of the command above at tt, on the slice drawn at the width given. Pass 1
is the slice as first drawn, with a 2.00 um footer.

=====  =========  ======  =====  ======  =====  ===========  ============
Pass   Drawn W    C'_L    t_T    W_EDP   Move   EDP excess   Eq. 4.19
       (um)       (fF)    (ps)   (um)    (%)    at drawn     (um)
=====  =========  ======  =====  ======  =====  ===========  ============
1      0.99       17.66   245.7  1.66    +67.7  6.51 %       1.04
2      1.66       19.12   247.5  1.80    +8.4   0.15 %       1.13
3      1.80       19.73   252.4  1.84    +2.2   0.012 %      1.15
=====  =========  ======  =====  ======  =====  ===========  ============

W\ :sub:`EDP` is the least point of the evaluated curve, and the excess is
the product at the drawn width over that least value, from the same curve.
The wider stacks lengthen the cell and so the line, which raises
C'\ :sub:`L`, and the resized driver holds the edge within 3 %. Pass 3
moved by 2.2 %, so the slice stays at 1.80 um. At that width the model
gives an evaluation delay of 127.5 ps and a switched energy of 102.8 fJ,
against 157.1 ps and 78.6 fJ at the first cut's 0.99 um on its own load.

The resized driver's first stage loads the final decoder's NOR2 1.53 times
as much as before, and the decoder was not resized. In the model bench at
ss the decode stage rose from 0.347 to 0.467 ns and the word line stage
from 0.319 to 0.334 ns, while the local bit line fell from 0.229 to
0.172 ns and the NAND2 from 0.298 to 0.260 ns. The access bench's clock to
output at ss and 0 C rose from 2.162 to 2.198 ns, against the 3.5 ns limit
(datasheet, section 6).

The curve of the last pass is plotted in doc/plots/stackwidth.png by
``make plot-stackwidth``, with the drawn and the least widths marked.

.. image:: plots/stackwidth.png

5. Load of the drawn slice
==========================

The load of the last pass is split in the following table. The wiring is
the extracted netlist's capacitance on lbla, and the devices are the
remainder of the measured load (precharge and keeper drains, the output
inverter's gate, the NAND2's gate and the 0.45 fF of column wire).

=====================================  ==========
Part                                   C (fF)
=====================================  ==========
Wiring to ground                       5.50
Wiring to the other port's line        5.29
Wiring to other nets                   3.14
Devices other than the stacks          5.80
Total C'_L                             19.73
Eight stack drains at 1.80 um          9.75
Line as measured                       29.48
=====================================  ==========

The two local bit lines run side by side on metal2, so 5.29 fF of each
line's 13.93 fF of wiring is to the other line. A quiet track between them
was weighed in the redraw and not drawn. The column has no room for a third
metal2 track between the lines without bringing the lines closer to it
than they now are to each other, so the capacitance would move from the
other line to the quiet track rather than fall, and C'\ :sub:`L` would not
drop. The coupling is the aggressor of the dynamic-node margin, which is 614.9 mV at
its lowest crossing (crossings document, section 3.5) against the 300 mV
required.

6. Sensitivity
==============

The sensitivity of the n = 8 optimum at the drawn load is shown in the
following table. The first five rows come from the tt run of pass 3. The
last two come from the same bench at the slow and fast corners, where every
constant, the load and the edge take that corner's value.

==================================================  ==============
Case                                                W_EDP (um)
==================================================  ==============
As drawn (tt)                                       1.84
Step word line (t_T = 0)                            3.28
Inverter-chain edge of the first cut (71.5 ps)      2.58
Word line edge twice as slow (505 ps)               1.42
Footer twice the stack width (239.4 uA/um)          1.72
ss, 1.62 V, 0 C                                     1.54
ff, 1.98 V, 70 C                                    2.03
==================================================  ==============

At ss the read word line rises with a 388.3 ps edge and at ff with a
231.2 ps edge. The word line edge moves the optimum most. A slower edge gives the stack
less to gain from width, so the optimum falls. The curve is flat near its
least point: from 1.4 to 2.4 um the product stays within 2 % of it.

7. Verification
===============

The script's cases run with ``tclsh tests/edopt.test``. They cover a
hand-computed optimum, a case that fails if the factor of 2 in 2 K_I / V_DD
is lost, the fall of the optimum with fan-in, a known alpha-power law fitted
in both point orders, the grid rounding, the least point of the curve
against the closed form, the bound (x + 1/x - 2) / 4 on the excess at
x = W / W\ :sub:`EDP`, a synthetic extracted netlist with known stacks and
wiring, and a whole log with a known answer. A truncated log, a garbled or
non-finite figure, a missing log, a netlist without the slice or with
stacks of two widths, and a least point at the end of the sweep must fail,
and do.

What was run is the characterisation bench at tt for each pass and at ss
and ff for the last, and the script's cases. A transient of a whole local
bit line sweeping the stack width, as the thesis compares its model with
simulation in Section 4.4.1.6, was not run. The redrawn slice passed its
own configuration (DRC, LVS, extraction, the dynamic-node margin and its
planted layout fault), and every row of the specification was met again
on it in the clean-clone CI run of commit 958f251, with the planted faults
still caught. The read timing of the drawn width is that of the sign-off
benches (datasheet).
