=====================================
diereg device leakage
=====================================

1. Devices
==========

diereg's standby current is set by the choice of device flavour, length and
stacking on every path that is off in standby. This document gives the
off-state leakage of the two devices that carry most of that current,
nfet_01v8 and pfet_01v8_hvt, with pfet_01v8 beside them for comparison. Each
is taken at widths of 0.42, 1 and 10 um and lengths of 0.15 and 0.25 um, as a
single device and as a two-high stack.

Every device is off with its drain across the full supply. An nfet has its
gate, source and body at ground. A pfet has its gate, source and body at the
supply and its drain at ground. A stack has both gates off and its middle
node free. Junction areas follow the rule used throughout the project
(ad = as = 0.29 W and pd = ps = 2 (W + 0.29), in um).

The figures come from the kit's device models (the combined model set that
the sign-off tool supplies), not from the diereg schematic or an extracted
layout. They were made by

.. code-block:: sh

   signoff sim signoff/diereg.toml devleak --corner ff
   signoff sim signoff/diereg.toml devleak --corner tt

and each figure is printed as leak_KIND_wWWW_lLLL_single or _stack in nA,
with KIND n, p (pfet_01v8_hvt) or psvt (pfet_01v8), and W and L in
hundredths of a um.

2. Leakage at the standby corner
================================

The standby corner is ff, 1.98 V and 70 C. The following table gives the
drain current of each device, per device and per um of width. The junction
column is the body current of the single device, which holds the drain
junction and gate-induced drain leakage.

=============  ======  ======  ===========  ==============  ==========  =============  =============
Device         W (um)  L (um)  Single (nA)  Single (nA/um)  Stack (nA)  Stack (nA/um)  Junction (nA)
=============  ======  ======  ===========  ==============  ==========  =============  =============
nfet_01v8      0.42    0.15    0.00629      0.015           0.000598    0.00142        7.31e-5
nfet_01v8      0.42    0.25    0.0099       0.0236          0.00215     0.00512        0.000113
nfet_01v8      1       0.15    0.0229       0.0229          0.00215     0.00215        0.000176
nfet_01v8      1       0.25    0.00133      0.00133         0.000556    0.000556       0.000137
nfet_01v8      10      0.15    0.0124       0.00124         0.00317     0.000317       0.00111
nfet_01v8      10      0.25    0.0249       0.00249         0.00865     0.000865       0.00112
pfet_01v8_hvt  0.42    0.15    0.0113       0.027           0.00676     0.0161         0.00572
pfet_01v8_hvt  0.42    0.25    0.00486      0.0116          0.00484     0.0115         0.0048
pfet_01v8_hvt  1       0.15    0.0265       0.0265          0.00664     0.00664        0.00586
pfet_01v8_hvt  1       0.25    0.000215     0.000215        0.00021     0.00021        0.000182
pfet_01v8_hvt  10      0.15    0.0194       0.00194         0.00561     0.000561       0.00311
pfet_01v8_hvt  10      0.25    0.0016       0.00016         0.0016      0.00016        0.00157
pfet_01v8      0.42    0.15    1.95         4.65            0.235       0.561          0.00191
pfet_01v8      0.42    0.25    0.0227       0.0539          0.0112      0.0267         0.00665
pfet_01v8      1       0.15    29.4         29.4            0.513       0.513          0.00663
pfet_01v8      1       0.25    0.00103      0.00103         0.000479    0.000479       0.000213
pfet_01v8      10      0.15    242          24.2            2.32        0.232          0.0114
pfet_01v8      10      0.25    0.00199      0.000199        0.00164     0.000164       0.00111
=============  ======  ======  ===========  ==============  ==========  =============  =============

The bench lowers the simulator's gmin to 1 fS for this run. At the default
of 1 pS, gmin alone puts about 2 pA across each junction, which is as large
as most of the figures above.

3. What lowers leakage
======================

The kit's models give the following effects at the standby corner.

* **Threshold flavour.** A 1 um pfet_01v8_hvt at 0.15 um leaks 0.026 nA
  against 29.4 nA for pfet_01v8, about 1100 times less. Every pfet that is
  off in standby must be hvt or longer.
* **Length.** At 1 um, 0.25 um lowers the single device by 17 times for the
  nfet and by 120 times for the hvt pfet. The effect is not monotonic in the
  models. At 0.42 um and 10 um the nfet leaks more at 0.25 um than at
  0.15 um, because each width and length falls in its own model bin.
* **Stacking.** Two nfets in series leak 2.4 to 11 times less than one. The
  hvt pfet gains up to 4 times at 0.15 um and nothing at 0.25 um, where its
  current is already junction leakage, which stacking does not reduce.
* **Width.** Leakage per um changes by up to 70 times between widths of the
  same device, again from the model bins, so a standby budget must use the
  drawn widths and lengths, not a per-um figure.

The models carry no gate tunnelling (igcmod and igbmod are 0), so the gate
current is below 1e-7 nA everywhere and is left out of the table.

4. Typical corner
=================

For reference, the same bench at tt, 1.8 V and 25 C gives the following
drain currents, in pA.

=============  ======  ======  ===========  ==========
Device         W (um)  L (um)  Single (pA)  Stack (pA)
=============  ======  ======  ===========  ==========
nfet_01v8      0.42    0.15    0.0325       0.00537
nfet_01v8      0.42    0.25    0.216        0.0494
nfet_01v8      1       0.15    0.208        0.0209
nfet_01v8      1       0.25    0.0329       0.0117
nfet_01v8      10      0.15    0.699        0.0681
nfet_01v8      10      0.25    0.837        0.242
pfet_01v8_hvt  0.42    0.15    2.25         2.25
pfet_01v8_hvt  0.42    0.25    1.8          1.8
pfet_01v8_hvt  1       0.15    1.51         1.5
pfet_01v8_hvt  1       0.25    0.0235       0.0235
pfet_01v8_hvt  10      0.15    0.699        0.69
pfet_01v8_hvt  10      0.25    0.246        0.246
pfet_01v8      0.42    0.15    12.6         2.66
pfet_01v8      0.42    0.25    2.94         2.87
pfet_01v8      1       0.15    280          3.98
pfet_01v8      1       0.25    0.0243       0.0223
pfet_01v8      10      0.15    940          5.74
pfet_01v8      10      0.25    0.103        0.102
=============  ======  ======  ===========  ==========

5. What was run
===============

The bench ran at ff and tt. It did not run at the other corners, and it does
not cover pfet_01v8_hvt or nfet_01v8 at lengths other than 0.15 and 0.25 um.
The currents are read at the end of a 2 ns transient from the operating
point, and neither run's log shows a fallback to a transient operating
point.
