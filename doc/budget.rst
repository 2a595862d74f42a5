.. ------------------------------------------------------------------
.. budget.rst  measured run times of the CI stages
.. ------------------------------------------------------------------

==========
Run budget
==========

1 CI stages
===========

CI characterises exactly what the four sign-off configurations list: the
five calibration cells at tt_025C_1v80, ss_100C_1v60 and ff_n40C_1v95, the
same five cells from their C-only extraction (``signoff extract``) at
tt_025C_1v80, the six prelay cells of cells/ci.yaml at five corners and
the three prelay_hv cells at three corners, on the committed grids (21,723
points in the run of 741ce9e, 19,963 before prelay_inv_hvt_1 joined), and
runs each of the 150 energy tables on past its window at one point
(doc/method.rst, section 4). The same run sweeps the transfer curves of
every flavour at every library corner for the noise margins, searches
the 769 immunity points of prelay_inv_hvt_1 and prelay_rpt_hvt_7 at
tt_025C_1v20 and runs the 12,768 propagation points of prelay_inv_hvt_1
there (section 1.2). It then runs
the tests, the margin check, the immunity and propagation playbacks, the crosstalk flags, the timed paths and the
line energy, signs off the four configurations
(the prelay one with its seven faults, glitch_min_for_max among them), maps the test design with
Yosys onto all twelve merged libraries, plays back the three-state tables of
the calibration libraries (plain at three corners, extracted at one) and the
energy tables (756 points in the run of 741ce9e), and writes the reports.

Since 06bd78c one ngspice session serves one cell, deck template and
process and loops over every corner of that process in the run
(doc/method.rst, section 1), and ``make lib`` runs the three cell lists in
one pool. Since 3526951 a delay point whose window is long against its step
runs as two transients (doc/method.rst, section 3), and since 3684b59 the
edge of a point whose output is faster than its ramp is run a second time
at the output's step, and the energy tails run as sessions of their own
after the tables (the row added below, of the run of 1f89732). The sessions of each
library are counted in the table below, against the decks of a36a002, which
held at most 100 points and one corner each. No timing session is split at two or
at eight workers, because the largest (prelay_nand2_std_2 delay at tt, 1,942
points) holds less than the run's points over eight workers.

======================  ========  =========  ============  ============
Library                 Process   Points     Decks,        Sessions,
                                             a36a002       7bf207a
======================  ========  =========  ============  ============
calibration             tt        2,454      46            18
calibration             ss        3,458      56            18
calibration             ff        3,019      52            18
calibration_extracted   tt        2,200      44            18
prelay                  tt        3,738      145 (five     15
prelay                  ss        1,207      corners)      15
prelay                  ff        1,317                    15
prelay_hv               tt        2,740      61            9
energy tails            all       140        none          38
energy playback         all       706        140           42
disable playback        all       40         8             4
transfer sweeps         all       54         none          18
margin check sweeps     all       54         none          18
kit transfer sweeps     ff, ss    8          none          2
======================  ========  =========  ============  ============

The transfer sweeps (doc/method.rst, section 10) count one sweep a point:
each of the 18 sessions sweeps one flavour's unit inverter and the two
inputs of its unit NAND2 at one library corner, and runs in the pool of
``make lib``.

The stages below were timed from the lines of one clean-clone ``.ci/run``
each, on this machine (8 cores, AMD EPYC, ngspice 45), with an empty HOME
and an empty cache, in a clone under /work so that signoff's lock check
compares. The two-core runs ran under ``taskset -c 0,1``, where ``nproc``
and so ``JOBS`` is 2. The a36a002 column is the run of 2026-12-23 that the
plan records (architecture, section 12), whose other six cores ran review
jobs. In the two-core run of 06bd78c a study ran up to three ngspice
processes on the other cores for most of the library stage, and in that of
7bf207a four further cores ran ``make bench`` and the stop and resume run
of doc/method.rst for about the first six minutes. The eight-core run of
5b59be9 ran alone. 06bd78c has the sessions and 7bf207a adds the two
transients and an admittance test deck without a reset a point; 5b59be9
differs from 7bf207a in comments and documents only.

=====================================  ===========  ===========  ===========  ===========  ===========  ===========  ===========  ===========  ===========  ===========
Stage                                  2 cores,     2 cores,     2 cores,     8 cores,     2 cores,     2 cores,     2 cores,     2 cores,     2 cores,     2 cores,
                                       a36a002      06bd78c      7bf207a      5b59be9      1f89732      4d458bd      bb98640      bcf3d50      e7f6d5c      969f2a3
=====================================  ===========  ===========  ===========  ===========  ===========  ===========  ===========  ===========  ===========  ===========
set-up and extraction                  see below    53 s         51 s         38 s         35 s         44 s         45 s         43 s         49 s         37 s
library (``prelay lib``, merges)       2,841 s      2,460 s      1,666 s      421 s        1,691 s      1,864 s      2,046 s      1,916 s      2,087 s      2,036 s
tests (netlists and ``pytest``)        183 s        265 s        218 s        216 s        234 s        255 s        270 s        289 s        274 s        309 s
margin check (``make check-noise``)    none         none         none         none         none         55 s         61 s         58 s         51 s         68 s
crosstalk (``make check-xtalk``)       none         none         none         none         none         none         none         48 s         49 s         59 s
timed paths (``make check-paths``)     none         none         none         none         none         none         none         none         57 s         73 s
line energy (``make energy``)          none         none         none         none         none         none         none         none         79 s         88 s
sign-off                               see below    60 s         61 s         35 s         68 s         138 s        174 s        137 s        266 s        293 s
mapping, disable playback, reports     see below    28 s         27 s         25 s         22 s         40 s         63 s         52 s         57 s         74 s
energy playback                        590 s        410 s        343 s        111 s        333 s        360 s        378 s        331 s        363 s        397 s
total                                  3,772 s      3,281 s      2,368 s      849 s        2,385 s      2,758 s      3,039 s      2,876 s      3,336 s      3,437 s
=====================================  ===========  ===========  ===========  ===========  ===========  ===========  ===========  ===========  ===========  ===========

The run of e7f6d5c (2026-12-24) adds the timed paths of ``make
check-paths`` and the line energy of ``make energy``, and ran alone on the
two cores (a one-cell ``make lib`` ran on two other cores for 150 s of its
library stage). ``make check-paths`` took 57 s and ``make energy`` 79 s
(two sessions, 12 lines, 6 points). The sign-off grew to 266 s because
the prelay faults check, now with the spef_ff_as_pf fault, took 220 s: the
fault's copy runs ``make check-paths`` again with one worker and none of
the build's cache. The library stage took 2,087 s against 1,916 s for
bcf3d50 on the same 19,963 points and 140 tails, and the energy playback
363 s against 331 s. The whole run took 3,336 s, 55.6 minutes, which
leaves 264 s (4.4 minutes) of the specification's 60 minutes. The run of
274022e before it, with ``make library JOBS=6`` on the other six cores,
took 3,271 s without the energy stage (library 1,991 s, ``pytest`` 328
s, margin check 56 s, crosstalk 48 s; its log of the other stages was lost
with the machine). The next cuts are those of the last paragraph of this
section, and the cache key of issue 36, which would let a fault's copy find
the build's sessions.

The run of 969f2a3 (2026-12-24), alone on the machine, differs from
e7f6d5c in the energy study's code (the same figures), the error of a
missing pending list, tests, reports and documents. Its library stage took
2,036 s, and every later stage took 10 to 30 % longer than in the run of
e7f6d5c with no other load seen (``top`` showed only its own two
processes): ``pytest`` 301 s of the tests' 309 s, the prelay sign-off's
faults check 239 s, the energy playback 397 s. The whole run took
3,437 s, 57.3 minutes, which leaves 163 s (2.7 minutes) of the
specification's 60 minutes. Two runs of one tree thus differ by about 100
s, so the margin is thin: the next stage CI gains must come with the cuts
named below (the fault copies' cache, pytest on both workers, then the
energy playback's single runs).

The run of bcf3d50 (2026-12-24) adds the crosstalk flags and ran alone on
the machine. ``make check-xtalk`` took 48 s (five sessions, 33 points, the
released victim among them), the crosstalk tests about 13 s of ``pytest``,
and the faults check, now with five faults, 91 s. The whole run took 2,876
s, 47.9 minutes, which leaves 724 s (12.1 minutes) of the specification's
60 minutes. Its library stage of 1,916 s is the figure of the present
sessions without other load.

The run of bb98640 (2026-12-24) adds the wire files, the line model and the
ladder: ``make wire-model`` took 22 s of the reports, the wire and ladder
tests about 13 s of ``pytest``, and the coupling_ff_as_pf fault 22 s of the
faults check (118 s in all). From about 1,500 s to 2,700 s of the run, glitch
runs of work not committed to main ran on the other six cores, and the
library stage took 182 s more than in the run of 4d458bd with the same
sessions, so that figure holds that load. The whole run took 3,039 s, 50.7
minutes, which leaves 561 s (9.4 minutes) of the specification's 60 minutes.

The run of 4d458bd (2026-12-24) adds the noise margins. Its library stage
holds the 18 transfer sweep sessions beside the tables (on eight cores the
same sessions took 19 s and 104 CPU-s alone), the margin check took 55 s, the
nm_swap_hvt fault raised the prelay sign-off's faults check from 12 s to
96 s, and the kit transfer sweeps (``prelay noise-kit``) took 10 s of the
reports. The fault runs in a copy of the project with one worker and a
build path of its own, so none of the build's sweeps come from the cache
there, and it takes the hvt flavour alone. For the last 1,460 s of the run
(from 1,300 s on) a clean-clone ``.ci/run`` of 2c86df1 ran on the other six
cores, so the library stage shares its memory with that run; the 173 s by
which it grew against 1f89732 is more than the sweeps' share of about 50 s
on two cores. The whole run took 2,758 s, 46.0 minutes, which leaves 842 s
(14.0 minutes) of the specification's 60 minutes. The clean-clone run of
2c86df1 on six cores (``taskset -c 2-7``) took 1,237 s.

The run of 1f89732 (2026-12-24) ran alone on the machine. Its library stage
holds 1,566 s of characterisation sessions and 104 s of energy tails (38
sessions, 140 points), and its reports equalled the committed ones byte for
byte. On eight cores the build of the same tree took 473 s for the library
(the tails 29 s of it), against 421 s for 5b59be9, in a run whose tests
then failed on the libraries committed before it.

For a36a002 the plan gives the library stage per list and corner (292,
500 and 364 s for the calibration at tt, ss and ff, 331 s extracted, 964 s
for prelay and 390 s for prelay_hv), 183 s of tests, 590 s of energy
playback, and about 160 s for set-up, sign-off, mapping, disable playback
and reports together. The library stage is now one run of every list, so
its time is no longer split by library.

On eight cores the whole run of 5b59be9 took 849 s. On two cores the whole
run of 1f89732 took 2,385 s, 39.8 minutes, which leaves 1,215 s (20.3
minutes) of the specification's 60 minutes. The output edge's step added
no measured time to the library stage against 7bf207a (1,566 s of sessions
against 1,666 s, on 170 fewer points and with the other cores idle rather
than busy), although single decks took 10 to 18 % longer on eight cores
(doc/method.rst, section 3). The energy tails took 104 s of the plan's 2
minutes. That leaves the plan's estimate of about 9 minutes for the noise,
wire, path and crosstalk stages still to come, with about 11 minutes to
spare. Most of the time left is ngspice at the points themselves: the
library stage of 1f89732 ran 19,963 points in 126 sessions and 140 in 38,
and at about 4 s a model load the 164 loads cost about 650 CPU-s, 330 s of
the 1,670 s on two cores. The next cuts, in this order, would be the
energy playback's single runs (333 s on two cores,
whose 706 points include the slowest edges of every table, and which stay
single runs so that the playback checks the two-transient tail
independently), then the tests' own ngspice runs (the second simulations,
the shared-session test and the review points take most of the 226 s of
``pytest`` in the run of 1f89732), and then the CI sample of own cells; never the grids, the
checks or a sign-off.

1.1 Immunity tables and the one-section model load
--------------------------------------------------

The runs below were timed as those above, from clean clones on two cores
with an empty HOME. 361afd8 adds the immunity tables of the CI sample
(doc/method.rst, section 13), prelay_inv_hvt_1 at five corners, the cache
key with the project's root as a placeholder and pytest on both workers.
030f28d runs each immunity point whole in its glitch deck, in the pool of
``make lib``, and set ``ng_nomodcheck`` in the run folders. a76d6b5 loads
one section of the kit's model library a session (doc/method.rst, section
1), and 741ce9e turns the model checks on again, because they change the
parameters of one pfet_01v8 bin at ff. The plan's run of 4b6b0de took
2,647 s (architecture, section 12).

=====================================  ===========  ===========  ===========  ===========
Stage                                  2 cores,     2 cores,     2 cores,     2 cores,
                                       361afd8      030f28d      a76d6b5      741ce9e
=====================================  ===========  ===========  ===========  ===========
set-up and extraction                  45 s         33 s         40 s         37 s
library (``prelay lib``, merges)       2,504 s      1,706 s      1,258 s      1,149 s
tests (netlists and ``pytest``)        291 s        175 s        51 s         52 s
margin check                           51 s         42 s         9 s          9 s
immunity playback                      68 s         16 s         4 s          4 s
crosstalk (``make check-xtalk``)       50 s         28 s         19 s         22 s
timed paths (``make check-paths``)     72 s         39 s         17 s         20 s
line energy (``make energy``)          76 s         54 s         35 s         49 s
sign-off                               143 s        88 s         78 s         85 s
mapping, disable playback, reports     failed       42 s         35 s         36 s
energy playback                        364 s        242 s        181 s        172 s
total                                  3,686 s to   2,465 s      1,727 s      1,635 s
                                       the failure
=====================================  ===========  ===========  ===========  ===========

The run of 361afd8 (2026-12-24) stopped in its reports, because the cells
report lacked a figure for the new inverter; the machine's other six cores
ran further work of the immunity tables for most of it. Its prelay faults
check took 87 s, against 220 to 239 s in the runs of e7f6d5c and 969f2a3,
because the nm_swap_hvt fault's copy found the build's five hvt sweep
sessions in the cache in 1 s where it had run them in 84 s. The runs of
030f28d, a76d6b5 and 741ce9e (2026-12-25) ran after the machine was
restarted. For about the first 17 minutes of the run of 030f28d two
``make lib JOBS=6`` builds ran on the other six cores; the runs of
a76d6b5 and 741ce9e ran alone. The difference between the runs of 361afd8
and 030f28d is not split among its causes (the glitch searches in the
deck, the model checks, the machine's restart and the load beside it).

The one-section load is the measured saving of the last two columns: the
library stage fell from 1,706 to 1,258 s and then 1,149 s, the tests from
175 to 52 s, and the energy playback from 242 to 181 and 172 s, against
the run of 030f28d. With the model checks on again, the run of 741ce9e
took 1,635 s, 27.3 minutes, which leaves 1,965 s (32.8 minutes) of the
specification's 60 minutes and 1,665 s under the plan's 55. The cuts of
section 12 of the plan were therefore not made. They had been weighed
first: the tests' second simulations are each a circuit of their own and
cannot share a session; a bisection started from the neighbouring width's
flip height would have saved 9 % of the immunity runs on the tables of the
run of 361afd8 (6,411 of 7,049) and serialised the widths; and no own cell
could leave the CI sample without dropping a check (Yosys's mapping of the
test design failed with the buffers removed).

The run of a701a40 (2026-12-25), whose other six cores ran the kit
reference's development for most of it, took 1,808 s. The run of d5c17f2
(2026-12-25), alone on the machine, adds the 112 kit glitches of ``prelay
noise-kit`` (doc/method.rst, section 10), which took 8 s of the reports
against 4 s for the kit sweeps alone in the run of 741ce9e, and 15 tests. It
took 1,863 s, 31.1 minutes. Its library stage (1,282 s) and energy playback
(206 s) ran the decks of the run of 741ce9e and took 12 and 20 % longer, as
two runs of one tree differed before, and its sign-off took 109 s against
85 s. The tests took 74 s against 52 s, with the 15 new ones. That leaves
1,737 s (29.0 minutes) of the specification's 60 minutes.

1.2 Propagation tables
----------------------

de81af4 adds the propagation tables of prelay_inv_hvt_1 at tt_025C_1v20
(doc/method.rst, section 14): 12,768 glitch points in the pool of ``make
lib`` (35,314 points in all), their playback at 260 points, and the
glitch_min_for_max fault. Its run (2026-12-25) ran alone on the machine,
from a clean clone on two cores with an empty HOME, and was green. The
table below sets it beside the run of 741ce9e.

=====================================  ===========  ===========
Stage                                  2 cores,     2 cores,
                                       741ce9e      de81af4
=====================================  ===========  ===========
set-up and extraction                  37 s         36 s
library (``prelay lib``, merges)       1,149 s      1,390 s
tests (netlists and ``pytest``)        52 s         62 s
margin check                           9 s          9 s
immunity playback                      4 s          5 s
propagation playback                   none         6 s
crosstalk (``make check-xtalk``)       22 s         21 s
timed paths (``make check-paths``)     20 s         18 s
line energy (``make energy``)          49 s         47 s
sign-off                               85 s         327 s
mapping, disable playback, reports     36 s         48 s
energy playback                        172 s        188 s
total                                  1,635 s      2,158 s
=====================================  ===========  ===========

The library stage grew by 241 s for the propagation points and the tests by
10 s for the 44 new ones. The sign-off grew by 242 s: the prelay faults
check took 283 s, of which the glitch_min_for_max fault's build took 228 s.
That build (``make lib CELLS=cells/ci.yaml LIB_OPTIONS='--corner
tt_025C_1v20'``) runs in signoff's copy on one worker, where the sessions
of the timing and immunity parts hold one corner instead of every corner
of the process, so their decks differ from the build's and run again
(``prelay lib`` reported 0 of 27 timing parts from the cache), while the
propagation sessions, which are not split at one or two workers, are the
build's decks. That they came from the cache is inferred from the time:
the build's ``prelay lib`` took 178 s on one worker, against 365 s on two
workers for the same corner with the propagation points run (2026-12-25,
other work beside it). The run took 2,158 s, 36.0 minutes, which leaves
1,442 s (24.0 minutes) of the specification's 60 minutes and 1,142 s under
the plan's 55.

1.3 Gate-loaded paths and the three-state playback
---------------------------------------------------

1791e11 adds the gate-loaded paths of sta/gate_paths.yaml to ``make
check-paths`` (ten sessions of two points and ten OpenSTA runs), plays back
the data and enable tables of ebufn_2 beside its disable tables (160 points
more over the four calibration libraries), and runs the capacitance decks
to the threshold crossing. Two clean-clone runs on two cores with an empty
HOME were green on 2026-12-25. In the run of 1791e11 a ``make library
JOBS=4`` ran on four of the other cores for its first 1,870 s. The run of
7a6047e, which differs from 1791e11 in shared code, reports and documents,
ran alone on the machine. The table below sets both beside the run of
de81af4.

=====================================  ===========  ===========  ===========
Stage                                  2 cores,     2 cores,     2 cores,
                                       de81af4      1791e11      7a6047e
=====================================  ===========  ===========  ===========
set-up and extraction                  36 s         51 s         37 s
library (``prelay lib``, merges)       1,390 s      1,876 s      1,755 s
tests (netlists and ``pytest``)        62 s         83 s         66 s
margin, immunity and propagation       20 s         27 s         23 s
crosstalk (``make check-xtalk``)       21 s         33 s         27 s
timed paths (``make check-paths``)     18 s         45 s         42 s
line energy (``make energy``)          47 s         68 s         57 s
sign-off                               327 s        424 s        378 s
mapping, disable playback, reports     48 s         52 s         55 s
energy playback                        188 s        213 s        225 s
total                                  2,158 s      2,878 s      2,668 s
=====================================  ===========  ===========  ===========

In the run of 7a6047e ``make check-paths`` took 42 s, of which the
gate-loaded paths took 18 s after the repeated lines. The sign-off grew by
51 s against de81af4: the prelay faults check took 334 s against 283 s,
because the copy of the spef_ff_as_pf fault runs ``make check-paths`` with
the gate-loaded paths in it. The three-state playback (200 points) ran
within the 18 s of mapping and disable playback. The library stage took
1,755 s against 1,390 s for de81af4, on the same 35,314 points; its decks
differ only in the capacitance decks' measures, and the difference was not
traced further. The run took 2,668 s, 44.5 minutes, which leaves 932 s
(15.5 minutes) of the specification's 60 minutes.

1.4 Capacitance from a ramp at max_transition
---------------------------------------------

cfebdaf drives each input of the capacitance decks from a ramp at its
``max_transition`` (1.5 to 5.3 ns, where it was 0.1 ns; doc/method.rst,
section 4) and adds eight gate-loaded paths to sta/gate_paths.yaml (18
sessions of two points and 18 OpenSTA runs in all). The clean-clone run of
cfebdaf on two cores with an empty HOME was green on 2026-12-26; a ``make
library JOBS=4`` ran from its cache on four of the other cores for the
run's first 114 s.

=====================================  ===========  ===========
Stage                                  2 cores,     2 cores,
                                       7a6047e      cfebdaf
=====================================  ===========  ===========
set-up and extraction                  37 s         37 s
library (``prelay lib``, merges)       1,755 s      1,582 s
tests (netlists and ``pytest``)        66 s         81 s
margin, immunity and propagation       23 s         25 s
crosstalk (``make check-xtalk``)       27 s         29 s
timed paths (``make check-paths``)     42 s         58 s
line energy (``make energy``)          57 s         56 s
sign-off                               378 s        355 s
mapping, disable playback, reports     55 s         54 s
energy playback                        225 s        213 s
total                                  2,668 s      2,490 s
=====================================  ===========  ===========

``make check-paths`` took 58 s, of which the gate-loaded paths took 32 s
after the repeated lines (18 s in the run of 7a6047e). The library stage
ran the same 35,314 points in 1,582 s; the capacitance decks now run
transients three to eight times as long, and the 173 s by which the stage was shorter
than in the run of 7a6047e lies within the 204 s by which the whole runs of
7a6047e and 402a879 differed (2,668 s and 2,872 s, both alone on the
machine, 402a879 changing only documents), so it is not set down to the
change. The run
took 2,490 s, 41.5 minutes, which leaves 1,110 s (18.5 minutes) of the
specification's 60 minutes.

1.5 Rising capacitance to the upper slew threshold
--------------------------------------------------

5a3232c takes a rising input's capacitance up to the upper slew threshold
(doc/method.rst, section 4), which changes no deck's length, and adds ten
path-corners to sta/gate_paths.yaml (28 sessions of two points and 28
OpenSTA runs in all), among them chains of four at 1.8 and 2.5 V of
prelay_hv and at 1.2 V of prelay. The clean-clone runs on two cores with an
empty HOME were green on 2026-12-26: that of 5a3232c beside ``make library
JOBS=4`` on four of the other cores for its first 1,150 s, and that of
890a849 (reports and documents only against 5a3232c) alone on the machine.

=====================================  ===========  ===========  ===========
Stage                                  2 cores,     2 cores,     2 cores,
                                       cfebdaf      5a3232c      890a849
=====================================  ===========  ===========  ===========
set-up and extraction                  37 s         60 s         63 s
library (``prelay lib``, merges)       1,582 s      2,197 s      2,188 s
tests (netlists and ``pytest``)        81 s         94 s         107 s
margin, immunity and propagation       25 s         35 s         34 s
crosstalk (``make check-xtalk``)       29 s         41 s         41 s
timed paths (``make check-paths``)     58 s         111 s        111 s
line energy (``make energy``)          56 s         90 s         117 s
sign-off                               355 s        445 s        531 s
mapping, disable playback, reports     54 s         70 s         77 s
energy playback                        213 s        299 s        313 s
total                                  2,490 s      3,442 s      3,582 s
=====================================  ===========  ===========  ===========

The run of 890a849 took 3,582 s, 18 s inside the specification's 60
minutes. Most of the 1,092 s over the run of cfebdaf is the machine: the
library stage ran the same 35,314 points in 2,188 s against 1,582 s, and
the energy playback, whose 756 points this change does not touch, took
313 s against 213 s, 47 % longer. The change's own share is the timed-path
stage, where the gate-loaded paths took 71 s after the repeated lines
(32 s in the run of cfebdaf), and the copy of the spef_ff_as_pf fault,
which runs ``make check-paths`` again inside the sign-off stage. The CI
that landed 3945bd8, the commit before these, took 1,679 s (``issues ci``,
2026-12-26).

1.6 Gate-loaded paths on the kit's library
-----------------------------------------

3a39680 adds eight path-corners to sta/gate_paths.yaml (36 sessions of two
points in all) and times each of the 27 path-corners of kit cells a second
time in OpenSTA on the kit's shipped Liberty; no deck of the library
changes. Its clean-clone run on two cores with an empty HOME, alone on the
machine, was green on 2026-12-26.

=====================================  ===========  ===========
Stage                                  2 cores,     2 cores,
                                       890a849      3a39680
=====================================  ===========  ===========
set-up and extraction                  63 s         36 s
library (``prelay lib``, merges)       2,188 s      1,550 s
tests (netlists and ``pytest``)        107 s        71 s
margin, immunity and propagation       34 s         22 s
crosstalk (``make check-xtalk``)       41 s         26 s
timed paths (``make check-paths``)     111 s        91 s
line energy (``make energy``)          117 s        54 s
sign-off                               531 s        349 s
mapping, disable playback, reports     77 s         52 s
energy playback                        313 s        223 s
total                                  3,582 s      2,474 s
=====================================  ===========  ===========

The run of 3a39680 took 2,474 s, 41.2 minutes, 1,126 s inside the
specification's 60. The machine ran the unchanged stages at about the
speed of the run of cfebdaf again (library stage 1,550 s against 1,582 s
for the same 35,314 points). In the timed-path stage the gate-loaded paths
took 67 s after the repeated lines: 22 s to plan, 11 s for 63 OpenSTA
runs, and 34 s for the 72 ngspice points. The copy of the spef_ff_as_pf
fault runs ``make check-paths`` again inside the sign-off stage.

2 Engine overhead
=================

``make bench`` characterises inv_1 through prelay with an empty cache, runs
the same rendered decks with bare ngspice on the same number of workers, and
repeats the prelay run from the cache. The table below gives one run of
``make bench JOBS=8`` at eb448d9, when each deck held one corner and at most
100 points, and one of ``prelay --jobs 4 bench`` on the code of 7bf207a
(6 sessions, 439 points), run under ``taskset -c 4-7`` while a two-core CI
ran on two other cores, both on 2026-12-23. With one session per template
the four workers wait for the longest session, which bare ngspice does as
well, so the ratio near 1 says that the pool adds no measurable time.

==========================  ===========  ===========
Run                         eb448d9,     7bf207a,
                            8 workers    4 workers
==========================  ===========  ===========
prelay, empty cache         14.67 s      14.18 s
bare ngspice, same decks    11.40 s      15.03 s
ratio                       1.29         0.94
prelay, from the cache      2.30 s       1.40 s
==========================  ===========  ===========

The cached run re-measures every point from the stored ngspice output; the
remaining time is spent hashing the model library and parsing the output.

3 Grid refinement
=================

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

With the output edge's step (doc/method.rst, section 3), every CI grid was
refined again on 2026-12-24 on eight cores: ``prelay --jobs 4 grids
cells/ci.yaml`` beside ``prelay --jobs 3 grids cells/calibration.yaml``
and then ``cells/calibration_extracted.yaml``, each list in its own copy
of the project, and the kit cells' entries of the calibration run were
then merged into cells/grids.yaml. The calibration list took 33 minutes
and the extracted one 13. The own list ran its first four corners in 24
minutes and stopped at ff_n40C_1v95 on "timestep too small", and, with the
deck as committed, ``--corner ff_n40C_1v95`` took 11 minutes and
``--library prelay_hv`` 13. Most grids kept their axes. Twelve lost or
gained points: sky130_fd_sc_hd__inv_1 at ff_n40C_1v95 (467 to 436 points),
sky130_fd_sc_hd__nand2_2 at ff_n40C_1v95 and ss_100C_1v60 (875 to 853,
1,081 to 1,050), prelay_buf_std_4 at ss_100C_1v60, tt_025C_1v20 and
tt_025C_1v80 (219 to 210, 252 to 230, 189 to 180), prelay_nand2_std_2 at
tt_025C_1v20 and tt_025C_1v80 (821 to 899, 549 to 537), and the hv cells
at tt_025C_3v30 (prelay_buf_hv_4 128 to 121, prelay_nand2_hv_2 728 to
705). prelay_rpt_hv_7 keeps its 7 by 7 grid at tt_025C_3v30. The cells
that only cells/library.yaml holds keep their earlier grids.

Since the grid records (design review Q4), ``make library`` refines every
grid of cells/library.yaml whose record of netlist and method is missing
or differs. Its runs of 2026-12-24 (one on eight cores that the machine's
shutdown cut off, then ``make library JOBS=6`` under ``taskset -c 2-7``
beside a two-core CI on 274022e) refined every corner of the list and
changed 104 grid records against the committed file, none of them of a
cell that cells/ci.yaml also holds. Their logs were lost with the machine,
so the time of the refinement alone is not known.

The immunity grids of the CI sample (doc/method.rst, section 13.1) were
written by ``prelay --jobs 6 grids cells/ci.yaml --corner tt_025C_1v20``
on 2026-12-24 on the code of 361afd8, whose bisection ran one round of
ngspice sessions a step from Python and whose sessions loaded the whole
model library. It
took 15 minutes 56 seconds on six workers (62 CPU-minutes) for the four
tables, in two to six passes each.

4 Full own library
==================

``make library`` runs outside CI. The runs below are ``make library
JOBS=8`` on a clean checkout of 5f17cc5 and then of 587fec8 on 2026-12-24,
each alone on the machine (8 cores), with a fresh .venv and build folder
and every grid record of cells/library.yaml current, so that no grid was
refined. 587fec8 differs from 5f17cc5 in the energy study, the error of a
missing pending list, reports and documents; both wrote the same
reports/library.md but for the commit. The times are from the lines of
their logs, stamped in seconds from the start.

==================================================  ===========  ===========
Stage                                               8 cores,     8 cores,
                                                    5f17cc5      587fec8
==================================================  ===========  ===========
set-up (.venv)                                      43 s         35 s
grid records (0 of 138 cell corners to refine)      2 s          1 s
characterisation (``prelay lib``: 138 cell          944 s        893 s
corners, 660 parts, 53,829 points and 54
transfer sweeps in 18 sessions, then 348 energy
tail points)
merges (eight files, two cells left out at          8 s          11 s
ff_n40C_1v95 by their pending rows)
``signoff run`` on library.toml and                 27 s         30 s
library_hv.toml
gcd design (Yosys and OpenSTA) and                  6 s          7 s
reports/library.md
total                                               1,030 s      977 s
==================================================  ===========  ===========

Both library sign-offs were OPEN on the two cells left out (liberty, 374 of
376 items) and passed their arcs (1,826 of 1,826); both prelay_hv ones
passed. The characterisation's last part ran on fewer than eight workers,
as the longest sessions ended alone: in the run of 5f17cc5, 51,636 of
53,883 points were done at 708 s of its 944 s.
