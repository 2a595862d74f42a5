.. ------------------------------------------------------------------
.. budget.rst  measured run times of the CI stages
.. ------------------------------------------------------------------

==========
Run budget
==========

1 CI stages
===========

CI characterises the four calibration cells at tt_025C_1v80 on the committed
grids (35 decks, 2,004 points), runs the tests and signs off. The times below
were measured on 2026-12-22 on this machine (8 cores, AMD EPYC, ngspice 45),
each stage run in a fresh clone with an empty HOME. The two-core column was
run with the same commands under ``taskset -c 0,1``.

The command of each figure is given in the table.

==============  ==============================  ========  =========  ==============================
Stage           Command                         8 cores   2 cores    Note
==============  ==============================  ========  =========  ==============================
set-up          ``make setup``                  37 s      34 s       venv and PyPI packages
library         ``make lib`` (``JOBS=2``)       49 s      150 s      empty cache
tests           ``make pytest``                 39 s      36 s       95 tests then
sign-off        ``make signoff``                3.5 s     4.1 s      signoff/calibration.toml
whole CI        ``bash .ci/run``                115 s                110 tests, empty HOME
==============  ==============================  ========  =========  ==============================

The stage rows were measured when the suite held 95 tests; the whole-CI row
is the last clean-clone run, with 110 tests (pytest took 30 s there). The
whole run therefore takes about two minutes on eight cores and about
four minutes on two, well inside the 60-minute limit. Grid refinement is not
part of CI: ``make grids`` on the calibration list took 175 s on eight cores
(1,034 s of CPU time) for three passes of 1,690, 3,412 and 2,178 points.

2 Engine overhead
=================

``make bench`` characterises inv_1 through prelay with an empty cache, runs
the same rendered decks with bare ngspice on the same number of workers, and
repeats the prelay run from the cache. One run with ``make bench JOBS=8``
printed the figures below.

==========================  ========
Run                         Time
==========================  ========
prelay, empty cache         8.72 s
bare ngspice, same decks    7.45 s
ratio                       1.17
prelay, from the cache      1.97 s
==========================  ========

The cached run re-measures every point from the stored ngspice output; the
remaining time is spent hashing the model library and parsing the output.
