.. ------------------------------------------------------------------
.. budget.rst  measured run times of the CI stages
.. ------------------------------------------------------------------

==========
Run budget
==========

1 CI stages
===========

CI characterises exactly what the three sign-off configurations list: the
five calibration cells at tt_025C_1v80 (46 decks), the five prelay cells of
cells/ci.yaml at five corners (150 decks) and the three prelay_hv cells at
three corners (60 decks), on the committed grids. It then runs the tests,
signs off the three configurations (the prelay one with its lvt-for-hvt
fault), maps the test design with Yosys onto all nine merged libraries,
plays back the disable tables and the energy tables (98 decks, 496 points)
and writes the reports.

The times below were measured on 2026-12-23 on this machine (8 cores, AMD
EPYC, ngspice 45), each in a fresh clone of 6e4c446 with an empty HOME and
an empty cache. Each stage was timed alone with the command in the table,
in the order given, once on all eight cores (``JOBS=8``) and once on two
cores (``taskset -c 0,1`` with ``JOBS=2``, which gives ``prelay --jobs 2``).

================  ===================================  ========  =========
Stage             Command                              8 cores   2 cores
================  ===================================  ========  =========
set-up            ``make setup``                       35 s      40 s
library           ``make lib``                         504 s     1,672 s
tests             ``make pytest``                      190 s     198 s
sign-off          ``make signoff``                     29 s      48 s
mapping           ``make check-map``                   4 s       3 s
disable playback  ``make check-disable``               8 s       8 s
energy playback   ``make check-power``                 107 s     363 s
reports           ``make report``                      5 s       5 s
total                                                  882 s     2,336 s
================  ===================================  ========  =========

The library stage splits by list and corner as below, from the lines that
``prelay lib`` printed in the same runs.

==========================  ================  ========  =========
Library                     Corners           8 cores   2 cores
==========================  ================  ========  =========
calibration                 tt_025C_1v80      78 s      298 s
prelay                      five corners      301 s     974 s
prelay_hv                   three corners     111 s     381 s
==========================  ================  ========  =========

On two cores the whole run takes about 39 minutes, inside the 60-minute
limit, so the CI sample was not shrunk. The library stage grew from
1,044 s to 1,672 s on two cores against the run of 86549c7, because every
delay point now runs three settling times after the ramp instead of one
(doc/method.rst, section 4). The slowest prelay corner is tt_025C_1v20
(275 s on two cores), where the slews reach 5.3 ns. The energy playback
runs one ngspice session per table and side state, each loading the model
library once, and its 496 points are the four corners and the centre of
the last cell of every table and six review points. The prelay sign-off
includes its fault, which patches a copy, remakes the netlists and runs
the binding test.

Grid refinement is not part of CI. ``make grids`` (``prelay --jobs 8
grids`` on cells/calibration.yaml, then on cells/ci.yaml) wrote the
committed file on 2026-12-23 in about 29 minutes on eight cores, with the
test suite running beside it for three of them. It ran three passes on
every corner, of 2,704, 4,032 and 2,108 points on the calibration list and
of 142 to 2,536 points a pass on the own cells, and refined internal
energy beside delay and transition for the first time. cells/library.yaml
keeps its tt_025C_1v80 grids from an earlier refinement of three passes of
5,408, 7,498 and 1,768 points, made before energy was refined. Its other
corners are not refined.

2 Engine overhead
=================

``make bench`` characterises inv_1 through prelay with an empty cache, runs
the same rendered decks with bare ngspice on the same number of workers, and
repeats the prelay run from the cache. One run with ``make bench JOBS=8``
on 2026-12-23, with the windows of section 1, printed the figures below.

==========================  ========
Run                         Time
==========================  ========
prelay, empty cache         14.67 s
bare ngspice, same decks    11.40 s
ratio                       1.29
prelay, from the cache      2.30 s
==========================  ========

The cached run re-measures every point from the stored ngspice output; the
remaining time is spent hashing the model library and parsing the output.
