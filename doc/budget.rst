.. ------------------------------------------------------------------
.. budget.rst  measured run times of the CI stages
.. ------------------------------------------------------------------

==========
Run budget
==========

1 CI stages
===========

CI characterises exactly what the four sign-off configurations list: the
five calibration cells at tt_025C_1v80, ss_100C_1v60 and ff_n40C_1v95 (46,
56 and 52 decks), the same five cells from their C-only extraction
(``signoff extract``) at tt_025C_1v80 (44 decks), the five prelay cells of
cells/ci.yaml at five corners (150 decks) and the three prelay_hv cells at
three corners (60 decks), on the committed grids. It then runs the tests,
signs off the four configurations (the prelay one with its lvt-for-hvt
fault), maps the test design with Yosys onto all twelve merged libraries,
plays back the disable tables of the calibration libraries (plain at three
corners, extracted at one) and the energy tables (140 decks, 706 points)
and writes the reports.

The times below were measured on 2026-12-23 on this machine (8 cores, AMD
EPYC, ngspice 45), each in a fresh clone with an empty HOME and an empty
cache. Each stage was timed alone with the command in the table, in the
order given, on all eight cores (``JOBS=8``) or on two cores (``taskset -c
0,1`` with ``JOBS=2``, which gives ``prelay --jobs 2``). The first two
columns are runs of 7cc85d2, before the extracted calibration; the last is
a run of 7e56588, which adds it, on two cores. For the first 21 minutes of
the two-core run of 7cc85d2, and for the first 23 minutes of that of
7e56588, a clean-clone ``.ci/run`` ran on the other six cores (``taskset -c
2-7``), so those library stages shared the machine's memory and caches
with it. The eight-core run of 7e56588 was not made.

================  ===========================  ===========  ===========  ===========
Stage             Command                      8 cores,     2 cores,     2 cores,
                                               7cc85d2      7cc85d2      7e56588
================  ===========================  ===========  ===========  ===========
set-up            ``make setup``               37 s         31 s         32 s
library           ``make lib``                 740 s        2,146 s      2,460 s
tests             ``make pytest``              169 s        159 s        182 s
sign-off          ``make signoff``             25 s         40 s         54 s
mapping           ``make check-map``           4 s          3 s          3 s
disable playback  ``make check-disable``       16 s         14 s         21 s
energy playback   ``make check-power``         115 s        407 s        475 s
reports           ``make report``              4 s          4 s          5 s
total                                          1,110 s      2,804 s      3,232 s
================  ===========================  ===========  ===========  ===========

The library stage splits by list and corner as below, from the lines that
``prelay lib`` printed in the same runs. In the run of 7e56588 ``make lib``
also runs ``signoff extract`` on the five cells first.

=====================  ================  ===========  ===========  ===========
Library                Corners           8 cores,     2 cores,     2 cores,
                                         7cc85d2      7cc85d2      7e56588
=====================  ================  ===========  ===========  ===========
calibration            tt_025C_1v80      84 s         271 s        292 s
calibration            ss_100C_1v60      128 s        458 s        463 s
calibration            ff_n40C_1v95      100 s        336 s        320 s
calibration_extracted  tt_025C_1v80      not built    not built    286 s
prelay                 five corners      302 s        779 s        750 s
prelay_hv              three corners     109 s        286 s        326 s
=====================  ================  ===========  ===========  ===========

On two cores the whole run of 7e56588 takes about 54 minutes, inside the
60-minute limit, so the CI sample at ss_100C_1v60 and ff_n40C_1v95 was not
shrunk; the margin left is about 6 minutes, so the next stage that CI
gains must be paid for by a smaller sample. The two kit corners of the
plain calibration added about 790 s to the library stage on two cores (the
ss grids hold more points than the tt ones: 56 decks against 46), and the
extracted calibration at tt_025C_1v80 286 s more. The slowest prelay corner
is tt_025C_1v20 (209 s on two cores), where the slews reach 5.3 ns. The
energy playback runs one ngspice session per table and side state, each
loading the model library once, and its 706 points are the four corners
and the centre of the last cell of every table and six review points. The
prelay sign-off includes its fault, which patches a copy, remakes the
netlists and runs the binding test.

Clean-clone ``.ci/run`` runs on six cores (``taskset -c 2-7``, empty HOME,
under /work so that signoff's lock check compares) ended with exit 0 in
1,254 s (7cc85d2) and 1,396 s (7e56588); in the latter the extracted
calibration took 100 s of the library stage.

Grid refinement is not part of CI. ``prelay --jobs 4 grids
cells/calibration_extracted.yaml`` wrote cells/grids_extracted.yaml on
2026-12-23 in about 12 minutes on four workers, beside a run of the
parasitics study on eight more, with three passes of 2,704, 3,740 and 1,550 points. ``prelay --jobs 8 grids
cells/calibration.yaml --corner ss_100C_1v60`` and then ``--corner
ff_n40C_1v95`` added the two calibration corners on 2026-12-23 in 8 and 6
minutes on eight cores, with three passes each (2,704, 5,052 and 4,536
points at ss; 2,704, 4,256 and 3,240 at ff). ``make grids`` (``prelay --jobs 8
grids`` on cells/calibration.yaml, then on cells/ci.yaml) wrote the
rest of the committed file on 2026-12-23 in about 29 minutes on eight cores, with the
test suite running beside it for three of them. It ran three passes on
every corner, of 2,704, 4,032 and 2,108 points on the calibration list
(then at tt_025C_1v80 alone) and
of 142 to 2,536 points a pass on the own cells, and refined internal
energy beside delay and transition for the first time. cells/library.yaml
keeps its tt_025C_1v80 grids from an earlier refinement of three passes of
5,408, 7,498 and 1,768 points, made before energy was refined. Its other
corners are not refined.

With drain and source geometry in the own netlists, ``prelay --jobs 8 grids
cells/ci.yaml`` refined the eight own corners again on 2026-12-23 in 37
minutes on eight cores, with library builds on three more workers beside
it for part of the time. Each corner took two or three passes, of 1,352 to
2,028 points in the first and 1,494 to 2,390 in the second.

2 Engine overhead
=================

``make bench`` characterises inv_1 through prelay with an empty cache, runs
the same rendered decks with bare ngspice on the same number of workers, and
repeats the prelay run from the cache. One run with ``make bench JOBS=8``
on 2026-12-23, with the windows of section 1 and before the delay deck's
input gained its corner at the window end (eb448d9), printed the figures
below.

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
