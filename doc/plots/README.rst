..
   ============================================================================
   README.rst : datasheet plots and the runs that made them
   ============================================================================

================
Datasheet plots
================

The PNGs in this folder are drawn by gnuplot from bench runs, through
scripts/plots.tcl and the scripts in scripts/plots/. They are committed, so
``make plots`` runs by hand and never in CI. RUN is a sign-off run folder
(build/signoff/diereg by default).

The following table gives each plot with the command that made it and its
source.

==============  ======================================================  ===============================================
Plot            Command                                                 Source
==============  ======================================================  ===============================================
readpath.png    ``make plot-readpath``, which runs ``signoff sim        extracted slice in the array, ss, 1.62 V, 0 C
                signoff/diereg.toml readpath --corner ss --at
                temp=0 --samples 0 -j 1 --out build/plots/readpath``
wmargin.png     ``make plot-wmargin RUN=FOLDER`` with the folder of     schematic, ss, 1.62 V, 0 C, 50 samples
                the clean-clone CI run of commit 958f251
standby.png     ``make plot-standby RUN=FOLDER``, which runs            blocks from the schematic, whole macro from
                ``signoff sim signoff/diereg.toml blockleak --corner    the extracted slice in the array, ff, 1.98 V,
                ff --samples 0 -j 1 --out build/plots/blockleak``       70 C
                and reads the standby run of ``signoff sim
                signoff/diereg.toml standby --corner ff --samples 0
                -j 1``
model.png       ``make plot-model RUN=FOLDER`` with the folder of the   model from block benches against the whole
                clean-clone CI run of commit 958f251                    macro on the extracted slice, every corner
stackwidth.png  ``make plot-stackwidth``, which runs ``signoff sim      wide-domino model with kit device constants,
                signoff/diereg.toml edchar --corner tt --samples 0      the load of the extracted slice and the read
                -j 1 --out build/plots/edchar``                         word line of the extracted slices, tt
==============  ======================================================  ===============================================

The readpath run took about 5.0 CPU minutes alone, and 6.5 minutes of
analysis beside other runs on commit 958f251; the blockleak run took 0.2
and the edchar run about 3.5. The model plot reads model_tcq_ns, tcq_ns and
tcq_error_pct from each corner's spec/model run and labels each corner with
the model less the reference in per cent of the reference, with its sign,
and its reader is tested on a hand-made case (tests/cases/plots).
