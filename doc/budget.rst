Budget
======

CI runs `.ci/run` on a clean clone, which must end within 45 minutes on 2 cores. Every check is
bounded by counts (samples, steps, runs), so its time follows from the counts and the figures
below.

CPU time is the user and system time of a command and its children, from /usr/bin/time or the
shell's ``time``; wall time is the command's own, or the ``seconds`` that signoff writes for a
check into build/signoff/sar_core/report.json. The machine had 8 cores, so the wall times are
shorter than on the 2 cores of CI.

Sign-off of sar_core
--------------------

=================================================  ==========  ==========
step                                               CPU (min)   wall (min)
=================================================  ==========  ==========
drc of sar_dac (KLayout and Magic)                 0.100       0.065
lvs of sar_dac                                     0.028       0.012
pex of sar_dac                                     0.029       0.012
weight bench, `signoff sim` of 2 samples           0.083       0.058
spec, 100 samples of the weight bench              1.66        0.25
hold bench, 5 corners                              0.97        0.97
settle bench, 5 corners                            0.20        0.20
sample bench, 5 corners                            0.90        0.90
noise bench, 5 corners                             0.09        0.05
preamp bench and its post step, 5 corners          0.12        0.04
whole `signoff run`, before sar_preamp             6.34        1.77
whole `signoff run`, with sar_preamp               8.68        3.16
=================================================  ==========  ==========

The drc, lvs and pex rows of sar_dac and the weight bench rows were measured on 2026-12-24 with
``signoff run signoff/sar_core.toml --only CHECK`` and ``signoff sim``; the trimmed bridge and the
switches change no count there. The hold, settle and sample rows are ngspice runs, on 2026-12-25, of the decks that
``signoff run`` wrote for each corner (build/signoff/sar_core/spec/BENCH/CORNER/run.sp), one after
another, so their wall time equals their CPU time. The noise row is from ``signoff sim
signoff/sar_core.toml noise``, the preamp row from ``signoff sim signoff/sar_core.toml preamp``,
both on 2026-12-25. The two whole runs are ``signoff run signoff/sar_core.toml`` on 2026-12-25
under /usr/bin/time on the working tree, the first after commit e407dd1 with the sampling path's
two faults, the second on the tree that was committed as 0ad684f, with sar_preamp. During the second,
``dolcap benchmark preamp`` held one core, and its faults check took 150 s of wall time against
72 s in the first.

The faults check reruns whole rows: bridge_doubled the 100 samples of the weight bench,
input_gate_short the hold bench and input_gate_unbalanced the sample bench at every corner, each
after `make views`.

The whole of CI
---------------

`.ci/run` on a clean clone of commit bc045d0, with CI=true and the Python environment installed
from PyPI, took 6.0 minutes of wall time and 16.4 CPU minutes here (``time``), and ended
SIGNOFF OPEN for both configurations, with 478 tests passed. On 2 cores that is about 9 minutes
of wall time, within the 45.

Steps outside CI
----------------

=================================================  ==========  ==========
step                                               CPU (min)   wall (min)
=================================================  ==========  ==========
`make size`, two passes of the bridge trim with    5.22        1.52
the switches and the preamplifier
`dolcap size sar` alone                            1.79        0.45
`dolcap switch-tables`                             0.93        0.92
`dolcap tables` (gm/ID), four widths               1.44        1.44
=================================================  ==========  ==========

All four were timed with ``time`` on 2026-12-25, `make size` and `dolcap tables` in the runs
that wrote the committed sizing.json and the W = 5 um tables. `dolcap size sar` runs the pedestal
search (18 candidate input gates at 5 corners, one ngspice run a corner in parallel) and the MIM
capacitance at each capacitance corner, besides the yield estimates and the area minimum of the
preamplifier. The area minimum made 2,132 constraint evaluations over 25 pairs of lengths in the
`make size` run (sizing.json, preamp.optimiser). The pytest suite repeats the sizing once.

The benchmark of the area minimum, the preamplifier sized once on the gm/ID tables and once with
an ngspice sweep of the very devices at every evaluation, is kept in
designs/sar_core/preamp_benchmark.json by ``dolcap benchmark preamp``; doc/sar_core.rst gives
its two times, evaluations and areas. The run of 2026-12-25 that wrote the committed file, on the
tables of four widths, took 200 s of wall time with ngspice in the loop (84 evaluations, 225
ngspice runs of 3 devices, five at a time, 903 s of processor time) against 0.033 s on the tables
(39 evaluations): 6,139 times by wall time, and the two areas 118.39 and 118.40 um2, both
feasible. It is not part of any target. An earlier run on the tables of three widths took 131 s,
and one before that took 51 minutes and did not converge, because its deck wrote the widths too
coarsely for SLSQP's step (design review, preamplifier findings, P5).
