.. ------------------------------------------------------------------
.. budget.rst  measured run times of the CI stages
.. ------------------------------------------------------------------

==========
Run budget
==========

1 CI stages
===========

CI characterises the five calibration cells at tt_025C_1v80 on the committed
grids (46 decks, 2,479 points), runs the tests, signs off, maps the test
design with Yosys, plays back the disable tables and writes the reports. The
times below were measured on 2026-12-22 on this machine (8 cores, AMD EPYC,
ngspice 45), each in a fresh clone with an empty HOME. The eight-core column
comes from one ``bash .ci/run``, whose log gives the library time and the
pytest time. The two-core column was run in another clone with the same
commands under ``taskset -c 0,1``.

The command of each figure is given in the table.

================  ===================================  ========  =========  ==========================
Stage             Command                              8 cores   2 cores    Note
================  ===================================  ========  =========  ==========================
set-up            ``make setup``                       37 s      34 s       earlier run, 4 cells
library           ``make lib`` (``JOBS=2`` on 2)       56 s      193 s      empty cache
tests             ``make pytest``                      120 s     108 s      182 tests
checks, reports   ``make signoff check-map``           not       14 s       from the cache of the
                  ``check-disable report``             timed                library run
whole CI          ``bash .ci/run``                     229 s                empty HOME
================  ===================================  ========  =========  ==========================

The whole run therefore takes about four minutes on eight cores and about
six on two, well inside the 60-minute limit. The set-up row was measured in
the earlier run of the four-cell library and was not repeated. Of the test
time, about 75 s is the second simulation of ebufn_2 (a small
characterisation and four ac sweeps of Z), which took 74 s alone with
``pytest -k released`` on eight cores. Grid refinement is not part of
CI: ``make grids`` on the five-cell list ran three passes of 2,704, 4,058
and 2,178 points on eight cores.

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
