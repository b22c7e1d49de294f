..
   ============================================================================
   simulation_time.rst : run times of the whole-macro benches
   ============================================================================

=========================
diereg simulation times
=========================

1. Whole-macro runs
===================

Every whole-macro bench simulates the full netlist, about 6300 devices of
the kit's BSIM4 models, with the control logic as kit cells and the bench's
own drivers and capture flip-flops. Each run is one ngspice process on one
thread with the KLU solver. It holds about 4.3 GB, most of it the kit's
model set, so memory rather than cores bounds how many runs go side by side
(five on this 24 GB machine).

The times below are the wall time of each ngspice run, from its deck being
written to its log being closed, in the runs named. Each run had a core of
its own, and three to five runs shared the machine, so a lone run is
somewhat faster. They include about one minute for reading the models and
for the operating point.

=======================  ========  =================  ===========  ===========================================================
Run                      Cycles    Simulated time     Wall time    Command
=======================  ========  =================  ===========  ===========================================================
march at tt              59 edges  591 ns             19.3 min     ``signoff sim signoff/diereg.toml march --corner tt --samples 0``
power at tt              12 edges  131 ns             4.6 min      ``signoff sim signoff/diereg.toml power --corner tt --samples 0``
access at tt, 0 C        10 edges  71 ns              5.8 min      ``signoff sim signoff/diereg.toml access --corner tt --samples 0``
access at tt, 70 C       10 edges  71 ns              5.5 min      the same run
standby at ff            12 edges  2131 ns            6.3 min      ``signoff sim signoff/diereg.toml standby --corner ff --samples 0``
wake at tt               6 edges   101 ns             5.9 min      ``signoff sim signoff/diereg.toml wake --corner tt --samples 0``
=======================  ========  =================  ===========  ===========================================================

The 10-cycle whole-array run at tt is the power bench, which adds two reset
cycles. It takes 4.6 minutes, about 23 s a cycle, against the plan's 9 to
24 s. The access and wake benches step at most 0.05 ns, so they cost more
a cycle than the march at 0.1 ns. The standby bench lets the step grow to
1 ns in its 2000 ns idle window.

2. The march
============

The march at one corner takes 19.3 minutes, over the 15 minutes budgeted.
Two things were done about it. The solver is KLU, because with the default
Sparse solver the operating point alone had not converged after 5 minutes.
Letting the time step grow to 1 ns between edges was tried on a 60 ns run
and cut the transient by only 20 % (88 s to 71 s) while it moved one
output edge by 60 ps, so the march keeps its 0.1 ns bound. Its bench has a
time-out of 90 minutes, so a slow corner is not cut off.

3. CI
=====

``signoff run`` runs the march nine times (five corners and two mismatch
samples at sf and fs), the wake bench at every corner, the access bench at
ss at both temperature ends, the standby and power benches once, and the
one-slice and one-cell benches (dynmargin with 20 samples, wmargin with 50).
Benches that no row uses (devleak, edchar, blockleak, readpath) are not run
by it. CI sets the number of parallel runs from the free memory, four or
five here, so the nine marches take two to three rounds. The wall time of a
whole CI run is given in section 4.

4. Recorded CI time
===================

``.ci/run`` prints its wall time on its last line. One run was started on a
clean clone with an empty HOME at 11:32 on this machine, with four parallel
runs chosen from 23 GB of free memory. Its build and the checks before the
specification table took about one minute. The session ended before the run
did, so its wall time is not recorded here. From the run times above, the
nine marches in three rounds and the remaining benches come to about 90
minutes, three times the 30 minutes that CI aims at.
