.. ------------------------------------------------------------------
.. budget.rst  measured run times of the CI stages
.. ------------------------------------------------------------------

==========
Run budget
==========

1 CI stages
===========

CI characterises exactly what the three sign-off configurations list: the
five calibration cells at tt_025C_1v80 (46 decks, 2,479 points), the five
prelay cells of cells/ci.yaml at five corners (150 decks, 6,897 points) and
the three prelay_hv cells at three corners (59 decks, 2,820 points), on the
committed grids. It then runs the tests, signs off the three
configurations (the prelay one with its lvt-for-hvt fault), maps the test
design with Yosys onto all nine merged libraries, plays back the disable
tables and writes the reports.

The times below were measured on 2026-12-22 on this machine (8 cores, AMD
EPYC, ngspice 45), each in a fresh clone with an empty HOME and an empty
cache. Each stage was timed alone with the command in the table, in the
order given, once on all eight cores (``JOBS=8``) and once on two cores
(``taskset -c 0,1`` with ``JOBS=2``, which gives ``prelay --jobs 2``).

================  ===================================  ========  =========
Stage             Command                              8 cores   2 cores
================  ===================================  ========  =========
set-up            ``make setup``                       38 s      34 s
library           ``make lib``                         372 s     1,044 s
tests             ``make pytest``                      134 s     134 s
sign-off          ``make signoff``                     22 s      41 s
mapping           ``make check-map``                   3 s       3 s
disable playback  ``make check-disable``               6 s       7 s
reports           ``make report``                      4 s       4 s
total                                                  579 s     1,267 s
================  ===================================  ========  =========

The library stage splits by list and corner as below, from the lines that
``prelay lib`` printed in the same runs.

==========================  ================  ========  =========
Library                     Corners           8 cores   2 cores
==========================  ================  ========  =========
calibration                 tt_025C_1v80      67 s      210 s
prelay                      five corners      206 s     579 s
prelay_hv                   three corners     84 s      238 s
==========================  ================  ========  =========

On two cores the whole run takes about 21 minutes, inside the 60-minute
limit, so the CI sample was not shrunk. The tests took 134 s on both. The
slowest prelay corner is tt_025C_1v20 (145 s on two cores), where the slews
reach 5.3 ns. The prelay sign-off includes its fault, which patches a copy,
remakes the netlists and runs the binding test. A whole ``bash .ci/run`` on
eight cores, in a fresh clone of 86549c7 with an empty HOME, was green in
534 s.

Grid refinement is not part of CI. Each corner of cells/ci.yaml took three
passes, of 50 to 2,536 points. The first refinement ran the prelay corners
on five workers (``prelay --jobs 5 grids cells/ci.yaml``) beside the
prelay_hv corners on three, about 30 minutes in all. After the thick-oxide
transient options changed, ``prelay --jobs 8 grids cells/ci.yaml`` wrote
the committed file, taking the prelay runs from the cache and refining
prelay_hv again. ``make grids`` on the five-cell calibration list ran three
passes of 2,704, 4,058 and 2,178 points. cells/library.yaml keeps its
tt_025C_1v80 grids from an earlier refinement of three passes of 5,408,
7,498 and 1,768 points. ``prelay --build build/user --jobs 8 lib
cells/library.yaml`` built it again on the present grids and code (83
decks, 65 from the cache, 31 s) and passed the slew end check. Its other
corners are not refined.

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
