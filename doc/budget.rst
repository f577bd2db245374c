Budget
======

CI runs `.ci/run` on a clean clone, which must end within 45 minutes on 2 cores. Every check is
bounded by counts (samples, steps, runs), so its time follows from the counts and the figures
below.

The figures were measured on 2026-12-24 with sar_dac as drawn from designs/sar_core/sizing.json
(w = 4.185 um, bridge equal to the unit), by timing `signoff run signoff/sar_core.toml --only CHECK`
or `signoff sim` with /usr/bin/time, which adds the user and system time of signoff and its tools.
The wall time is the ``seconds`` that signoff writes for the check into
build/signoff/sar_core/report.json, or the command's own time where the table says so. The
machine had 8 cores, so the wall times are shorter than on the 2 cores of CI.

=============================================  ==========  ==========
step                                           CPU (min)   wall (min)
=============================================  ==========  ==========
drc of sar_dac (KLayout and Magic)             0.100       0.065
lvs of sar_dac                                 0.028       0.012
pex of sar_dac                                 0.029       0.012
weight bench, `signoff sim` of 2 samples       0.083       0.058 (command)
spec, 100 samples of the weight bench          1.66        0.25 (command)
faults: bridge_doubled's 100 samples and the   3.24        3.14 (command)
two layout faults, each with `make views`
whole `signoff run`, sar_core                  4.31        2.49 (command)
`make views`                                   0.035       0.012
`make size`, two passes of the bridge trim     4.13        0.89 (command)
=============================================  ==========  ==========

The drc, lvs and pex rows are from the run on 2026-12-24 before the weight bench landed. The
weight bench, spec and faults rows and the whole run were timed on a copy of the working tree
with the weight bench and the three sar_dac faults in place and the bridge equal to the unit;
the trimmed bridge changes no count. `make size` is not part of `make test`, and neither is the
untrimmed run of the weight bench kept in designs/sar_core/dnl_untrimmed.json.

`.ci/run` on a clean clone of commit 8ea5c0a took 37 s of wall time and 99 CPU seconds here, with
the Python environment installed from PyPI, before the weight bench existed.

`dolcap size sar`, timed with `time` on 2026-12-24, took 32 CPU seconds and 4.1 s of wall time
on 8 cores, most of it in the 4,000-sample yield estimates of the bisection and of the caveat's
second law; the pytest suite repeats the sizing once. With designs/sar_core/parasitics.json in
place it adds the prediction on the extracted array, another 4,000-sample estimate.
