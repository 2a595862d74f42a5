.. ------------------------------------------------------------------
.. budget.rst  measured run times of the CI stages
.. ------------------------------------------------------------------

==========
Run budget
==========

1 CI stages
===========

CI characterises the five calibration cells (46 decks, 2,479 points) and the
five own cells of cells/ci.yaml (29 decks, 1,237 points) at tt_025C_1v80 on
the committed grids, runs the tests, signs off both configurations (the
prelay one with its lvt-for-hvt fault), maps the test design with Yosys onto
both libraries, plays back the disable tables and writes the reports. The
times below were measured on 2026-12-22 on this machine (8 cores, AMD EPYC,
ngspice 45), each in a fresh clone with an empty HOME. The eight-core column
comes from one ``bash .ci/run``, whose log gives the library and pytest
times. The two-core column was run in another clone with the same commands
under ``taskset -c 0,1``.

The command of each figure is given in the table.

================  ===================================  ========  =========  ==========================
Stage             Command                              8 cores   2 cores    Note
================  ===================================  ========  =========  ==========================
set-up            ``make setup``                       37 s      34 s       earlier run, 4 cells
library           ``make lib`` (``JOBS=2`` on 2)       105 s     364 s      empty cache; calibration
                                                                            67 s and 236 s, own
                                                                            cells 39 s and 120 s
tests             ``make pytest``                      124 s     135 s      291 tests
checks, reports   ``make signoff check-map``           not       34 s       from the cache of the
                  ``check-disable report``             timed                library run
whole CI          ``bash .ci/run``                     311 s                empty HOME
================  ===================================  ========  =========  ==========================

The whole run therefore takes about five minutes on eight cores and about
ten on two, well inside the 60-minute limit. The set-up row was measured in
the earlier run of the four-cell library and was not repeated. Of the test
time, about 75 s is the second simulation of ebufn_2 (a small
characterisation and four ac sweeps of Z), which took 74 s alone with
``pytest -k released`` on eight cores. The prelay sign-off includes its
fault, which patches a copy, remakes the netlists and runs the binding test
(12 s to 13 s).

Grid refinement is not part of CI. ``make grids`` on the five-cell
calibration list ran three passes of 2,704, 4,058 and 2,178 points on eight
cores. ``prelay grids cells/ci.yaml`` took four load-end steps of 12, 12, 12
and 8 points and three passes of 2,028, 2,000 and 392 points, and ``prelay
grids cells/library.yaml`` (12 cells, 6 workers) three passes of 5,408,
7,498 and 1,768 points in about six minutes. The whole of
cells/library.yaml was then characterised once outside CI with ``prelay
--build build/user --jobs 6 lib cells/library.yaml`` (83 decks, 4,057
points, 107 s), and ``signoff run`` with ``--only liberty,logic,arcs`` on a
configuration of those twelve cells in build/ passed 40 liberty, 12 logic
and 198 arcs items. That run is partial and is not the sign-off.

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
