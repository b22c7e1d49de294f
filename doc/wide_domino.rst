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
reference thesis, Section 4.4.1, Equation 4.19 and Appendix B). The chosen
width is **0.99 um** for n = 8.

2. Model
========

2.1 Delay and capacitance
-------------------------

The dynamic node capacitance grows with the width W of every stack on the
line, while only the one selected stack discharges it. The evaluation delay
of the model is

.. math::

   t_{pHL} = s \, t_T + \frac{(n K_{GD} W + C'_L) \, V_{DD}}{2 K_I W},
   \qquad
   s = \frac{1}{2} - \frac{1 - V_T / V_{DD}}{1 + \alpha}

where the first term is the part of the word line edge that passes before
the stack conducts, and the second is the time to discharge the node to half
the supply.

2.2 Optimum width
-----------------

Setting the energy-delay product stationary and assuming the stacks' own
capacitance dominates the node gives the optimum of the reference thesis,
Section 4.4.1, Equation 4.19, which is implemented as

.. math::

   W_{opt} = \frac{C'_L}{s \, t_T \, 2 K_I / V_{DD} + n K_{GD}}

The thesis also counts the keeper drain in the n K\ :sub:`GD` term, as
0.03 K\ :sub:`GD` of the pfet for each stack, because its keeper is 3 % of
the total pulldown width. The smallest keeper in this kit is larger than
that, so the keeper is a fixed device and its drain is part of
C'\ :sub:`L`. The optimum falls as the
fan-in grows.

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
C'_L               Fixed load on the local bit line
t_T                Word line edge, (t90 - t10) / 0.8
V_T, alpha         Alpha-power fit of the stack current against word line
                   voltage
V_DD               Supply
=================  ==========================================================

3. Constants
============

The constants come from kit device models at the typical corner (tt,
1.8 V, 25 C), simulated by the characterisation bench and reduced by its
script. They are device-model figures, not figures of the diereg schematic
or of an extracted layout. They were made by

.. code-block:: sh

   signoff sim signoff/diereg.toml edchar --corner tt

which prints the bench's figures and then the script's
(``tclsh meas/edopt.tcl`` on the run's log).

The extracted constants are listed in the following table.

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
pfet_01v8 drain         0.578 fF/um   Off pfet, 1.8 V to 0.9 V, 1 um
pfet_01v8_hvt gate      1.003 fF/um   1.8 V to 0 V, 1 um
t_T                     71.5 ps       Rising edge of an inverter chain at a
                                      stage ratio of 1.5, pfet_01v8_hvt twice
                                      the nfet width
V_T                     0.755 V       Fit of the 1 um stack current at 0.5 to
                                      1.0 of the supply, 1.2 % rms
alpha                   1.012         Same fit
======================  ============  ==========================================

The stack current per um rises with width, from 180.5 uA/um at 0.42 um to
206.9 uA/um at 1 um, so K_I holds to about 5 % over the range of the
optimum. Over the full swing the stack drain gives 0.738 fF/um instead of
0.677 fF/um. The fitted V_T is that of the top device with its source lifted
by the bottom device and the footer, which is why it lies well above the
device threshold.

4. Fixed load
=============

The fixed load C'\ :sub:`L` is built from the following estimates. The
inverter and the NAND2 are not yet sized, so each gate's width is taken as
half nfet_01v8 and half pfet_01v8_hvt.

=====================================  ==========  ==========
Part                                   Size        C (fF)
=====================================  ==========  ==========
Bit line wire, metal1 at 0.15 fF/um    30 um       4.50
Precharge pfet drain                   0.84 um     0.49
Keeper pfet drain                      0.42 um     0.24
Output inverter gate                   1.5 um      1.70
NAND2 input gate                       1.5 um      1.70
Total C'_L                                         8.62
=====================================  ==========  ==========

5. Optimum
==========

5.1 Width against fan-in
------------------------

The optimum at the typical corner is given in the following table for three
fan-ins, from the same run.

======  ==============
n       W_opt (um)
======  ==============
4       1.424
8       0.984
16      0.608
======  ==============

5.2 Chosen width
----------------

Equation 4.19 gives 0.984 um for n = 8, which is rounded up to the drawing
grid as **0.99 um**, above the 0.42 um minimum. At that width the model
gives an evaluation delay of 79.0 ps and a switched energy of 49.3 fJ.

Equation 4.19 rests on the thesis's assumption that the stacks dominate the
node. Without it, the least product of the same delay and energy (switched
capacitance C'\ :sub:`L` plus (n K\ :sub:`GD` + K\ :sub:`G`) W, short-circuit
and leakage energy left out) lies at 1.13 um. The product at 0.99 um is
0.42 % above that minimum, so the curve is flat there and Equation 4.19 is
kept as the rule.

5.3 Sensitivity
---------------

The sensitivity of the n = 8 optimum to the terms that are least certain is
shown in the following table. The first four rows come from the tt run
above. The last two come from the same bench at the slow and fast corners,
where every constant and t_T take that corner's value.

============================================  ==============
Case                                          W_opt (um)
============================================  ==============
As chosen                                     0.984
Step word line (t_T = 0)                      1.591
Word line edge twice as slow (143 ps)         0.712
Footer twice the stack width (239.4 uA/um)    0.913
ss, 1.62 V, 0 C                               0.839
ff, 1.98 V, 70 C                              0.855
============================================  ==============

The ff row is less certain than the others. At ff the 5.06 um
pfet_01v8_hvt that makes the measured edge falls in a model bin that drives
about 30 % less per um than the 2.25 um device two stages earlier, so t_T
comes out at 110 ps against 68 ps for the earlier edge. At tt the two edges
agree within 3 %.

The word line edge moves the optimum most. A slower edge gives the stack
less to gain from width, so the optimum falls. The stack width should be
checked again once the word line driver is drawn and its edge is measured
with the real line.

6. Verification
===============

The script's cases run with ``tclsh tests/edopt.test``. They cover a
hand-computed optimum, a case that fails if the factor of 2 in 2 K_I / V_DD
is lost, the fall of the optimum with fan-in, a known alpha-power law fitted
in both point orders, the grid rounding, and a whole log with a known
answer. A truncated log, a garbled or non-finite figure, a missing log and
non-numeric constants must fail, and do.

What was run is the characterisation bench at tt, ss and ff and the script's
cases. A transient of a whole local bit line, sweeping the stack width and
comparing the model's energy and delay with ngspice as the thesis does in
Section 4.4.1.6, was not run. The footer width, the inverter and NAND2
splits and the wire estimate are assumptions until those blocks are drawn.
