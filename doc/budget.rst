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
weight bench, `signoff sim` of 2 samples           0.085       0.054
spec, 100 samples of the weight bench              2.33        0.33
hold bench, 5 corners                              0.97        0.97
settle bench, 5 corners                            0.20        0.20
sample bench, 5 corners                            0.90        0.90
noise bench, 5 corners                             0.09        0.05
preamp bench and its post step, 5 corners          0.12        0.04
kick bench on sar_core, 5 corners, two passes     1.30        0.30
chain bench and its post step, 5 corners           0.17        0.05
latch offset bench, 50 samples of 12 halvings      6.44        0.89
offset bench, 50 samples of a 12-decision search   9.57        1.40
decisions bench at tt, seven conversions           1.40        1.40
power bench, one conversion of sar_core at tt      0.71        0.75
whole `signoff run`, before sar_preamp             6.34        1.77
whole `signoff run`, with sar_preamp               8.68        3.16
whole `signoff run`, with sar_latch                21.85       5.77
whole `signoff run`, with sar_comparator           22.30       6.05
whole `signoff run`, with the chain minimum        19.69       5.34
whole `signoff run`, with the offset benches       41.55       12.76
whole `signoff run`, with sar_core                 49.09       14.43
whole `signoff run`, sar_core's kick at X          45.71       13.23
whole `signoff run`, weight bench on sar_core      52.39       14.89
=================================================  ==========  ==========

The drc, lvs and pex rows of sar_dac were measured on 2026-12-24 with
``signoff run signoff/sar_core.toml --only CHECK``. The weight bench rows are ``signoff sim
signoff/sar_core.toml dnl --corner tt --samples N`` on 2026-12-26, with the bench on the extracted
sar_core. The hold, settle and sample rows are ngspice runs, on 2026-12-25, of the decks that
``signoff run`` wrote for each corner (build/signoff/sar_core/spec/BENCH/CORNER/run.sp), one after
another, so their wall time equals their CPU time. The noise row is from ``signoff sim
signoff/sar_core.toml noise``, the preamp row from ``signoff sim signoff/sar_core.toml preamp``,
both on 2026-12-25. The two whole runs are ``signoff run signoff/sar_core.toml`` on 2026-12-25
under /usr/bin/time on the working tree, the first after commit e407dd1 with the sampling path's
two faults, the second on the tree that was committed as 0ad684f, with sar_preamp. During the second,
``dolcap benchmark preamp`` held one core, and its faults check took 150 s of wall time against
72 s in the first.

The kick, chain and latch offset rows are ``signoff sim signoff/sar_core.toml BENCH`` on 2026-12-25,
the kick row with the bench on two sar_core, and the runs with sar_latch and with sar_comparator are
``signoff run signoff/sar_core.toml`` on the same day on the working tree before each commit. The
spec check took 105 and 132 s, the faults check 240 and 266 s of wall time. The run with the chain
minimum is ``signoff run signoff/sar_core.toml`` under /usr/bin/time on 2026-12-25 on the working
tree before its commit, while the pytest suite ran beside it; its spec check took 107 s and its
faults check 213 s. The run with the offset benches is the same command on commit 17ad080; its spec
check took 223 s and its faults check 541 s, of which az_switch_open reruns the 50 samples of the
offset row. The run with sar_core is the same command on commit 728f918; its spec check took 261 s
and its faults check 603 s, in which each fault's `make views` now draws sar_core too. The last run,
on commit 71ec989, has the kick bench on two extracted sar_core (two passes of the first bit cycle)
and sar_core's ports on its edge; its spec check took 245 s and its faults check 548 s. The run
with the weight bench on sar_core is the same command on 2026-12-26 on the working tree after
commit 61bf85b, with the VSS plate under X's strap; its spec check took 263 s and its faults check
630 s. The offset
row is ``signoff sim signoff/sar_core.toml comparator --samples 50`` and the decisions row ``signoff
sim signoff/sar_core.toml decisions --corner tt``, both on 2026-12-25; the decisions bench's other
four corners were not timed apart, and they are part of the whole run's figure. The power row is
``signoff sim signoff/sar_core.toml power`` on 2026-12-25, one 500 us transient of the extracted
sar_core at 10 ns steps with the sequencer in Icarus Verilog.

The faults check reruns whole rows: bridge_doubled the 100 samples of the weight bench,
input_gate_short the hold bench and input_gate_unbalanced the sample bench at every corner, and
latch_no_hold the kick bench at every corner, each after `make views`.

The whole of CI
---------------

``make tables`` sweeps the 30 gm/ID tables of tables/widths.json into build/tables before the
tests, because they are not committed: 360 fingers a corner (30 widths at 5 lengths, the nfet at
4 source-to-body voltages) at 5 corners, 40 fingers a deck, 45 ngspice runs. With two runs at a
time (``dolcap tables --jobs 2``) it took 3.71 CPU minutes and 1.96 minutes of wall time on
2026-12-25, while ``dolcap size sar`` held most of the other cores. Before the source-to-body
voltages were swept it took 1.41 CPU minutes and 0.72 minutes of wall time.

`.ci/run` on a clean clone of commit 5252160, with the weight bench on sar_core and the VSS plate
under X's strap, CI=true and the Python environment installed from PyPI, took 20.9 minutes of wall
time and 61.3 CPU minutes here (/usr/bin/time), and ended SIGNOFF OPEN for both configurations,
with 903 tests passed and 2 listed misses (xfail). Half its CPU minutes, about 31, is what 2 cores
would take at the least, within the 45. `.ci/run` on a clean clone of commit c4ccefa, with sar_core
drawn, its offset, decisions, power and kick benches and the az_switch_open fault, CI=true and the
Python environment installed from PyPI, took 17.9 minutes of wall time and 53.1 CPU minutes here (/usr/bin/time), and ended SIGNOFF OPEN for
both configurations, with 885 tests passed and 2 listed misses (xfail). Half its CPU minutes, about
27, is what 2 cores would take at the least, within the 45. `.ci/run` on a clean clone of commit
878f436, with the chain minimum, CI=true and the Python environment installed from PyPI, took 10.3
minutes of wall time and 31.7 CPU minutes here (/usr/bin/time), while `dolcap size sar` ran beside
it, and ended SIGNOFF OPEN for both configurations, with 823 tests passed and 2 listed misses
(xfail). The run on the commit that added the comparator's power prediction took 11.4 minutes and
34.1 CPU minutes, with 750 tests passed and 6 listed misses. The run on commit 78d58a9, with
sar_latch, took 10.1 minutes and 31.7 CPU minutes, and the run before sar_latch, on commit 7c43dd2,
7.4 minutes and 20.2 CPU minutes. The latch added the offset and kick benches and the latch_no_hold
fault to the signoff run, and its tests repeat the latch's offset transient once; the comparator
adds its chain bench, a larger kick bench and its own sizing steps in the repeated sizing.

Steps outside CI
----------------

=================================================  ==========  ==========
step                                               CPU (min)   wall (min)
=================================================  ==========  ==========
`make size`, the gm/ID tables and two passes of     6.41        1.77
the bridge trim with the switches and the
preamplifier, before sar_latch
`dolcap size sar` alone, before sar_latch          1.79        0.45
`dolcap size sar` alone, with sar_latch            12.43       3.80
`dolcap size sar` alone, the chain minimum         21.83       11.75
`dolcap flicker-table`, 4 runs at a time           33          9
`dolcap mismatch`, 12 runs of 200 pairs            1.60        0.30
`dolcap kick-variants`                             1.81        0.80
`dolcap switch-tables`                             0.93        0.92
`dolcap table-widths`, the probes between tables   5.89        1.21
=================================================  ==========  ==========

All were timed with ``time`` on 2026-12-25. `make size` and `dolcap table-widths` are the runs
that wrote tables/widths.json and the sizing.json before sar_latch; each pass of `make size` now
also takes the latch's search, and the committed sizing.json was written by `dolcap size sar`
with the chain minimum, which a second run repeated exactly. That run shared the machine with a
clean-clone CI run, so its wall time is longer than alone; the chain minimum reads the latch's laws
again with ngspice at each of its three passes. The flicker table (tables/flicker.csv) is swept once
and committed, outside CI. `make size` began with the sweep of
the 30 gm/ID tables (``make tables``, about 22 s of its wall time). `dolcap size sar` runs the pedestal
search (18 candidate input gates at 5 corners, one ngspice run a corner in parallel) and the MIM
capacitance at each capacitance corner, besides the yield estimates and the area minimum of the
preamplifier. The area minimum made 2,132 constraint evaluations over 25 pairs of lengths in the
`make size` run (sizing.json, preamp.optimiser). With sar_latch it also runs the latch's search:
an offset transient of 13 latch copies at each of 4 input lengths, once more at each width it
chose, and the kick transient at every corner, one ngspice run each, 8 at a time. The pytest
suite repeats the sizing once with the latch's section taken as committed, and repeats the
latch's offset transient at the chosen size alone (about 0.7 CPU minutes).

The benchmark of the area minimum, the preamplifier sized once on the gm/ID tables and once with
an ngspice sweep of the very devices at every evaluation, is kept in
designs/sar_core/preamp_benchmark.json by ``dolcap benchmark preamp``; doc/sar_core.rst gives
its two times, evaluations and areas. The run of 2026-12-25 that wrote the committed file, on the
30 gm/ID tables of tables/widths.json, took 264 s of wall time with ngspice in the loop (84
evaluations, 320 ngspice runs, five at a time, 1,117 s of processor time, more than before because the
tail is now swept at its own width in a bisection over the grid) against 0.14 s on the tables (40
evaluations): 1,903 times by wall time. The two areas are 119.97 and 118.26 um2, both feasible.
The tables read the input pair's gm 0.22 to 0.27 % low at ff_hot (a second simulation at 2.508 and
2.652 um), and the gain, which binds there, rises by only 0.2 % over that 6 % of input width, so
the table search ends 1.4 % larger in area. It is not part of any target. The run on the tables of
four widths took 200 s and gave 118.39 and 118.40 um2, with the input finger read from the table
at 2.5 um across the model bin edge at 3 um; one before that took 51 minutes and did not converge,
because its deck wrote the widths too coarsely for SLSQP's step (design review, preamplifier findings, P5).
