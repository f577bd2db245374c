Budget
======

CI runs `.ci/run` on a clean clone, which must end within 45 minutes on 2 cores. Every check is
bounded by counts (samples, steps, runs), so its time follows from the counts and the figures
below.

The figures were measured on 2026-12-24 with sar_dac as drawn from designs/sar_core/sizing.json
(w = 4.185 um), by timing `signoff run signoff/sar_core.toml --only CHECK` with /usr/bin/time,
which adds the user and system time of signoff and its tools. The wall time is the
``seconds`` that signoff writes for the check into build/signoff/sar_core/report.json.

=====================================  ==========  ==========
step                                   CPU (min)   wall (min)
=====================================  ==========  ==========
drc of sar_dac (KLayout and Magic)     0.100       0.065
lvs of sar_dac                         0.028       0.012
pex of sar_dac                         0.029       0.012
whole `signoff run`, sar_core          0.171       0.109
`make views`                           0.035       0.012
=====================================  ==========  ==========

The whole run's wall time is the time of the command; the other wall times are the report's
seconds for the check. `.ci/run` on a clean clone of commit 8ea5c0a took 37 s of wall time and
99 CPU seconds here, with the Python environment installed from PyPI.

`dolcap size sar`, timed with `time` on 2026-12-24, took 32 CPU seconds and 4.1 s of wall time
on 8 cores, most of it in the 4,000-sample yield estimates of the bisection and of the caveat's
second law; the pytest suite repeats the sizing once. No bench simulates yet, so no ngspice time is counted here.
