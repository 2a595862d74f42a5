.. ------------------------------------------------------------------
.. method.rst  measurement and fitting method
.. ------------------------------------------------------------------

=======================
Characterisation method
=======================

1 Flow
======

A cell list (``cells/*.yaml``) names the cells and corners. For each cell and
corner the delay, capacitance and leakage points are planned as parts, run
in ngspice sessions through the run pool, measured in Python and written as
Liberty. ``prelay lib`` takes several lists and plans all of their corners
before any session starts, so that one run pool serves the whole build.

A session is one ngspice process. It serves one cell, one deck template
(delay, released-output delay, disable, capacitance, leakage, energy
tail, energy playback or disable playback) and one model section, and loads
that section of sky130.lib.spice from libs.tech/combined once.
It then loops over the points of every corner of that process in the run,
and over the cell's arcs, edges and side states, in ``.control`` with
``foreach``, ``alterparam`` and ``reset``. The corners of one process
differ only in supply and temperature, so prelay at tt_025C_1v80,
tt_025C_1v50 and tt_025C_1v20 shares one model load per cell and template,
and so do the three prelay_hv corners. Each point sets every value it needs
from lists in the deck, the supply among them, before its ``reset``. The
temperature is set with ``option temp`` after every ``reset``, because
``reset`` restores the deck's temperature and an option given before it is
lost without a message. Each point then reports the temperature of its
circuit (a B source with ``v=temper``) and its supply node as ngspice sees
them, and the measuring code fails a point that lies more than 0.001 C or
0.1 mV from its corner, naming the deck, the part with its corner, and the
point.

Each run folder holds a ``.spiceinit`` with ``set norefvalue``, which
ngspice reads before the deck (and in place of one in HOME). It drops the
``Reference value`` progress lines that ngspice prints on a CPU-time timer,
which made two runs of one deck differ. Its text enters the cache key, and
the cache keeps it beside the deck. ngspice's model parameter checks stay
on, because they change parameters: at ff the check sets A2 of bin 40 of
pfet_01v8 (1.1601) to 1 and A1 to 0, and the drain current of a w=1 um,
l=0.15 um device at -40 C with 0.9 V on gate and drain reads 24.656 uA
with the check and 24.431 uA without it. From 030f28d to a76d6b5 the run
folders set ``ng_nomodcheck``, which had left every measure of one deck of
each template unchanged, and the std transfer curves at
ff_n40C_1v95 then gave noise margins up to 1.0 mV away from those of the
checked models (VIH of the unit inverter 1.0212 against 1.0221 V).

ngspice reads and expands the includes of every section of a ``.lib`` file,
not only those of the section named. sky130.lib.spice holds 19 sections (tt,
sf, ff, ss, fs, ll, hh, hl, lh, their ``_mm`` variants and mc), each of
which includes the 2 MB continuous/models_fet.spice. A deck that loads it
with ``.lib ... tt`` and runs one nfet_01v8 operating point took 3.7 s on
one core, against 0.18 s with a library file that holds the tt section
alone and the same drain current (-4.75551e-04 A). The engine therefore
writes, for each kit library and section that a deck names, a copy of that
section (build/models/DIGEST/SECTION.lib.spice, DIGEST from the library's
path), whose lines are the kit's own with every relative include made
absolute against the kit's folder. The deck as run names the copy, under a
comment that names the kit library and section, and the key is taken over
the deck as run, so the copy and every kit file that it includes enter it by
their bytes. A library of one section is loaded as it stands. A missing
section, a section without its ``.endl`` or one opened inside another fails
the run. Copies are written through a staging file and a rename, because
several workers can write the same copy at once. ngspice looks for a
relative include in its working folder before the folder of the file that
holds it, so each run folder is emptied before its deck is written.

Every deck of the two-core CI run of 741ce9e that loads the kit's models
(292 of the 293 decks in its cache, the other being the ladder) was run
again on 2026-12-25 with the kit's whole library on its ``.lib`` line and
the same ``.spiceinit``. Its standard output was compared with the cached
output, and for the 77 decks where the two differed (ngspice writes its
model-check warnings to its error stream), the run was repeated and taken as the engine takes it
(line buffered, the error stream merged). Each then printed the same output
as its cached one, line for line, but for the date in the headers of
ngspice's ``print`` tables.

A cached deck can be run again by hand from a copy of its cache folder,
which holds the deck as run and its ``.spiceinit``. The copy of the section
is not written again by such a run, so an edit to the kit shows only in a
run through prelay, which writes the copy again when it differs.

The lists are quoted in the deck, because ngspice's ``set`` keeps an
unquoted number to six significant figures, and they are set again for
every block of 400 points, because ``set`` refuses a list of 1,000 words or
more. A session that holds more points than the run's total over the
workers is split into near-equal pieces by point count, and the sessions are
submitted largest first. The split depends on the number of workers, so a
run with another ``--jobs`` renders other session decks and does not find
the first run's sessions in the cache.

Only ngspice's own output is cached (build/cache/KEY/output). The key is the
SHA-256 of the deck as run, of every file that it includes (netlist, the
copy of the model section and its includes), of ``ngspice -v`` and of the
``.spiceinit`` text. Every measure
is taken again from the cached output on each run. A run that exits non-zero,
prints an error line, misses a measure or ends early raises an error that
names the deck, the point and the measure, and nothing of it is cached.

The run pool counts sessions (decks) and points as they finish, in whatever
order, and prints the count of the total with the elapsed time. A point
counts as done when ngspice starts the next one, read from its output as it
comes: on a terminal one line that is rewritten at most twice a second, in
a log a line at most every 5 s and always at the last deck. Each ngspice
process runs in a process group of its own, so that a terminal's SIGINT
reaches prelay alone. On SIGINT or
SIGTERM, and at the first failed deck, the pool starts no further deck,
kills every ngspice process still running and waits for its workers before
the error or the stop reaches the command. A deck is cached only after all
its measures were read, so a stopped run keeps every finished deck, and the
same command run again simulates only the rest. A session is cached whole,
so the points of a session that was killed are run again. On 2026-12-23
(commit 7bf207a) ``prelay --jobs 4 lib cells/calibration.yaml --corner
tt_025C_1v80`` in an empty build folder was sent SIGTERM after 60 s: it
exited with status 143, no ngspice process was left with its working folder
under that build folder, 3 of its 19 sessions were in the cache (1,812 of
2,454 points had run, most of them in the sessions that were killed), the
same command then took those 3 sessions from the cache, and the merged
library equalled, byte for byte, that of an uninterrupted build in a second
empty folder. A stop after 20 s left no session in the cache, because the
largest sessions start first. A build folder's run folders are held by one process
with a lock (build/runs/lock), because two runs on one folder write their
decks into the same worker folders. A refinement of cells/ci.yaml run
beside one of cells/calibration.yaml in one folder on 2026-12-24 stopped
with a measure missing, as a deck of the other run read in its place
would give. A second run on a folder in use now stops with an error before
it starts.

2 Thresholds and units
======================

Thresholds, slew derate and units are read with liberty-parser from the
header of the kit's sky130_fd_sc_hd tt_025C_1v80 Liberty at every run and
written unchanged into every library. A run fails if any of them is missing
or unreadable. The header gives the values below at present.

=====================================  ============
Attribute                              Value
=====================================  ============
input and output threshold             50 %
slew lower and upper threshold         20 % and 80 %
slew_derate_from_library               1.0
time, voltage, current units           1ns, 1V, 1mA
capacitive_load_unit                   1 pf
leakage_power_unit                     1nW
=====================================  ============

Internal energy is written in the unit of capacitance times voltage squared
(1 pJ).

3 Input edge and timing
=======================

The input is a straight ramp from rail to rail starting 0.1 ns after the
initial operating point. Its 20 % to 80 % time is the index slew divided by
the slew derate, so the whole ramp lasts the slew divided by 0.6. signoff
re-simulates with the same straight ramp, because the written library holds
no driver waveform.

Delay is the time from the input's 50 % crossing to the output's first 50 %
crossing in the output's direction. Transition is the time between the
output's 20 % and 80 % crossings times the derate. A side input is held in
every state that lets the output follow the related pin; each state is
simulated and, at every point, the state with the largest delay gives the
delay, transition and internal energy.

The transient of a delay point runs over the window of section 4, which
ends three settling times after the ramp. The settling time is
``settle_ns + settle_ns_per_pf * load`` (cells/grids.yaml). The run goes on
half a time step past the window end, and every figure is taken at or up to
the window end, because a Gear run that ended exactly there stopped with
"timestep too small" at its last time point (prelay_buf_std_4 at
tt_025C_1v50, 1.548 ns and 0.146 pF, in a refinement pass). The input
source has a second corner at the window end, where it holds its level, so
that ngspice places a breakpoint there and the last steps of every run
start from it. Without it the settled tail runs on a lattice of 10 ps
steps, and a run end that falls within a few fs of a lattice point stepped
past its end and stopped with "timestep too small" (sky130_fd_sc_hd__nand2_2
A at ss_100C_1v60, 2.58 ns and 1.21 fF, in a refinement pass on
2026-12-23). Moving the window end of that point over one step in 200
equal parts, on the same day, gave 2 such failures without the breakpoint
and none with it. The disable decks end at their window end and have no
such corner.

The largest time step of a point follows the faster of the input ramp and
the output edge. The ramp's step is the ramp over 25, at least 1 ps and at
most 10 ps or one settling time over 400 where that is longer. The
output's step is its full swing time, the 20 % to 80 % time over 0.6, over
25, at least 0.1 ps (a floor against a garbled edge time). The output edge
is read from the point's first transient (below), and where its step is
the finer, the edge is run again at that step up to the split, one
settling time after the ramp, with the charge after the split and the
figures at the window end taken from the first transient
(``characterise.point_step``). Each point prints the step of its edge and
the output time it was taken from, and the measuring code fails a point
whose step is not the rule's.

The output's step has no floor at 1 ps, the ramp's least step, because
runs at exactly 1 ps after a slow ramp stopped with "timestep too small".
In a refinement pass at ff_n40C_1v95 on 2026-12-24, prelay_rpt_hvt_7 A
falling at 1.5 ns and 0.5 fF stopped at the end of the edge's run, 1004.5
steps after the ramp's end. prelay_rpt_lvt_8 A falling at 1.07537 ns and
0.5 fF stopped 1001.5 steps after it in a deck that had an input corner
there, and 1006.5 steps after it, at the run's end, without that corner.
At the first point, run ends an odd number of half steps after the ramp's
end failed in 6 of 6 tries, and ends 1 fs away from them finished, which
points at rounding of the time points against the run's end. Both points
finish at their own steps of 0.98 and 0.96 ps (tests/test_characterise.py).

The decks set ``reltol=1e-4`` and ``trtol=1``, because at the default step
control a buf_8 falling output of 16.7 ps (223.6 ps slew, 2.32 fF) read
18.9 ps with 10 ps steps, 13 % off a fine-step run. All decks set ``gmin=1e-15``, as signoff does from
``[spice] options``. Decks of the thick-oxide flavour keep ngspice's
default ``trtol=7``, because with ``trtol=1`` ngspice stopped with
"timestep too small" at the end of fast input ramps of prelay_rpt_hv_7
(18.4 ps slew and 14.3 fF at 1.8 V, 10 ps and 0.5 fF at 3.3 V). At the
first of these points a run with ``trtol=1`` and ``chgtol=1e-16`` gives the
same delay and transition as one with ``trtol=7`` within 0.01 ps.

After the output edge the step can grow, but ngspice keeps one largest step
over a transient (a ``stop when`` and ``resume`` pair keeps it, and no
option changes it), so a delay point runs as two transients where that
takes fewer time points than one. The first runs over the whole window at a
coarse step, 10 ps or one settling time over 400 where that is longer, and
gives the supply charge from the split to the window end, the figures at
the window end and the output edge that sets the step. The second runs at
the point's step up to the split and gives the delay, the transition and
the supply charge before the split. The split and the choice follow
``characterise.tail_split``: two transients are run where split / step +
window / coarse step is less than window / step. A point run as one
transient runs the second only where the output's step is finer than the
ramp's.

The two-transient rule was measured on 2026-12-23 at the three cell and
corner pairs that take the most ngspice time per point
(sky130_fd_sc_hd__buf_8 at ss_100C_1v60, prelay_rpt_lvt_8 at tt_025C_1v20
and prelay_rpt_hv_7 at tt_025C_1v80), against runs at a 0.1 ps step at 21
points. A run with the 0.1 ps step up to the split and the coarse step
after it stayed within 0.013 % of the reference in delay, transition,
supply charge and internal energy at 18 points, so the coarse tail itself
moves no figure by 0.1 %. Over every delay deck of the three pairs (507
points) the two-transient rule changed delay and transition by less than
0.001 %, energy by at most 0.051 % (buf_8 rising, 28 ps and 1.077 pF) and
the supply current at the window end by at most 0.045 %, and took 0.48
times the time points and 63 to 67 % of the ngspice time of the single
run. A split one settling time later is needed: splitting at the output's
99 % crossing moved the energy of buf_8 rising at 10 ps into 5 pF by
0.61 %, and a tail at four times the coarse step by 9.2 %.

With the ramp's step alone, an output edge much faster than its ramp was
coarsely sampled where the 10 ps cap met an edge of 35 to 140 ps. The
points below were run on 2026-12-24 with the product's deck and with a
fixed 0.1 ps step on the committed grids' settling times.

==================================================  ===========  ===========  ========
Point                                               Ramp's step  Output rule  0.1 ps
==================================================  ===========  ===========  ========
clkinv_4 A, ss_100C_1v60, 0.1515 ns, 0.5 fF, rise   29.51 ps     28.01 ps     27.91 ps
rpt_lvt_8 A, tt_025C_1v20, 5.3 ns, 0.5 fF, rise     3.0 % over   52.03 ps     51.78 ps
rpt_hv_7 A, tt_025C_3v30, 0.937 ns, 0.609 fF, rise  35.71 ps     33.40 ps     33.26 ps
buf_8 A, ss_100C_1v60, 0.63 ns, 0.030 pF, energy    0.67 % low   25.112 fJ    25.109 fJ
==================================================  ===========  ===========  ========

The first column gives the rise_transition (the energy in the last row) at
the ramp's step alone: for clkinv_4 as the library of 3eb3c06 wrote it, for
rpt_hv_7 from the deck of 3eb3c06 run directly on 2026-12-24, and for the
other two as a share of the 0.1 ps figure from the study of 2026-12-23. The
rule costs 10 to 18 % more ngspice time on the delay decks
of rpt_std_7 at tt_025C_1v80, rpt_hv_7 at tt_025C_3v30, rpt_lvt_8 at
tt_025C_1v20, nand2_std_2 at ff_n40C_1v95 and buf_8 at ss_100C_1v60,
measured on 2026-12-24 against the deck of 3eb3c06. Where the step is one
settling time over 400 during a slow ramp and a slow output, the rule
leaves it: buf_8 falling at ss_100C_1v60, 3.39 ns and 5 pF reads a delay
of 4,114.9 ps against 4,125.0 ps at 0.1 ps (0.24 % low) and an energy of
48.55 against 48.67 fJ.

The ramp's step alone also explains the survivor of a random draw of
off-grid points (seed 421, 40 points an arc), prelay_rpt_hv_7 A
rise_transition at tt_025C_3v30, 0.937 ns and 0.6087 fF: the committed
table read 35.64 ps against 33.26 ps from a direct run at 0.2 ps (7.2 %,
2.38 ps). The table's neighbours (34.62 ps at 0.651 ns and 37.34 ps at
1.5 ns, 0.5 fF) were themselves 7 % over their 0.2 ps values (32.21 and
34.91 ps), and refinement, whose direct runs used the same step, saw a
smooth table: at the interval's midpoint, 1.0755 ns, it read 35.78 ps
against 35.98 ps interpolated (0.6 %), so it did not split. At the 0.2 ps
step the transition does not dip between the points; it rises from 32.21 ps
through 32.67, 33.26 and 33.50 ps to 34.91 ps. With the output's step the
refinement's direct runs carry the same accuracy as the reference, and
the grids were refined again (doc/budget.rst, section 3).
tests/test_steps.py compares the committed table at that point with a
direct run at 0.2 ps steps (tests/cases/survivor_rpt_hv_7.yaml) within
the specification's between-point limit of the prelay_hv library.

Every transient deck integrates with the Gear method (``method=gear``), as
signoff's own re-simulation does. Under the trapezoidal rule the current of
a supply source rings from step to step long after the edge: at the end of
the 1.2 ns window of prelay_rpt_hvt_7 at tt_025C_1v80 (0.0531 ns, 1.14 fF)
it swung by 11 uA about a dc current of 7.4 pA, where the Gear run lies
within 0.01 % of the operating point. The supply current at the end of a
window can therefore be compared with its dc level only in a Gear run. The
delay deck of prelay_rpt_std_7 with A falling at tt_025C_1v80 (49 points),
run with both methods on 2026-12-23, gave delays within 0.11 % and
transitions within 0.16 ps of each other.

4 Capacitance, leakage and internal power
=========================================

The capacitance of an input pin is the load that it presents to a driving
edge. A full-swing ramp drives the pin with 1 fF on the output. The charge
drawn until a rising pin reaches the upper slew threshold (80 % of vdd) is
divided by that swing and written as ``rise_capacitance``; the charge drawn
until a falling pin crosses the input threshold (50 % of vdd) is divided by
that swing and written as ``fall_capacitance``. ``capacitance`` is their
mean. The largest figure over the sensitising side states is written. The
ramp's 20-80 % time is the pin's ``max_transition``, the end of its slew
axes in cells/grids.yaml: 1.5 ns for the kit cells at tt_025C_1v80 and
ff_n40C_1v95 and for the own cells at the two corners whose libraries are
committed, 5 ns for the kit cells at ss_100C_1v60 and for buf_8
everywhere, and 1.5 to 5.3 ns for the own cells at their other corners.

The inputs of these cells drive inverting stages. A rising pin draws the
Miller charge of its falling output near the threshold: before the crossing
on a slow net and after it on a fast one. Up to 80 % of the swing the
figure holds that charge on both: for inv_1 A at tt_025C_1v80 it lies
between 2.170 and 2.179 fF for ramps of 0.1 to 1.5 ns, where the charge up
to the threshold runs from 1.93 to 2.29 fF. Over ramps from 0.1 ns to
``max_transition`` it still moves by 14 % for nand2_2 at ss_100C_1v60 and
by 36 % for prelay_nand2_hv_2 at tt_025C_1v80 of prelay_hv. A falling pin
draws its output's Miller charge after the threshold at every edge rate,
and its charge up to the threshold lies between 1.63 and 1.66 fF for inv_1
A over the same ramps (probe decks outside the repository, copies of the
capacitance deck with the pin current written out, 2026-12-26). That charge
after the crossing is left out. At tt_025C_1v80 the rising figure of inv_1
A is 2.18 fF and the falling one 1.65 fF, where the charge over the whole
swing is 2.06 fF for both (section 7). OpenSTA takes ``rise_capacitance``
for a rising net and ``fall_capacitance`` for a falling one. The cell's
model (build/tables) also keeps the charge over the whole swing, which the
line energy's hand check takes (section 12).

signoff compares pin capacitance with the charge over the whole swing,
which is a different quantity: for clkinv_4 A falling at tt_025C_1v80 it
found 8.98 fF against the written 6.65 fF, a factor of 1.35, and it passed
the other 20 pin items, in a run of signoff 1.6c on calibration with
capacitance compared (``--only arcs`` on the libraries written by this
definition, 2026-12-26). The
configurations therefore declare capacitance in ``[models] differs``, and
the figure is checked against a second simulation (section 7).

One figure per pin and edge cannot follow every net, so the gate-loaded
paths of sta/gate_paths.yaml are held to 20 % of the transistor-level
delay, one bound for the class. The specification asks 10 % of whole
timed paths and allows, with a measured reason, one wider bound for a
class of paths, at most twice that; the repeated lines keep 10 %
(doc/wire.rst, section 5). The reason is that the kit's own Liberty misses
the class too. ``make check-gate-paths`` times each row of kit cells a
second time on the kit's shipped library of the same corner, against the
same ngspice runs, and reports it beside the written library's error. In
the CI run of 3a39680 (2026-12-26), whose libraries equal those of 5a3232c:

* Against the extraction at tt_025C_1v80, the kit's library times
  clkinv_4 driving four nand2_2 from a 0.01 ns port edge +18.09 % with
  the receivers falling and +14.70 % with them rising, where the written
  library gives +3.27 and +15.25 %. Its other six rows there lie within
  10.4 %.
* Against the plain netlists, which lack the layout's parasitics, it lies
  within 20 % on 9 of 46 rows, up to +70.77 % at ss_100C_1v60.
* The written library's worst row is +17.23 %: clkinv_4 driving four
  nand2_2 at ss_100C_1v60 from a 0.01 ns edge, receivers rising. The bound
  is not taken from it. The kit's own figure for the class reaches 18.1 %
  against the extraction, so the class takes the specification's greatest
  bound.

What keeps one figure from holding the class, from runs of 2026-12-26:

* A rising receiver on a fast net draws less charge before the net crosses
  50 % than the written figure holds, and one on a slow net more. Probe
  scripts outside the repository took every row cell's rising figure as
  the charge up to 80 % from the ramp at ``max_transition`` (as written)
  or from fixed ramps of 0.05 to 0.2 ns, and the falling one as the charge
  over 50 to 100 % of the swing from the ramp at ``max_transition``, and
  timed all 72 rows in OpenSTA on copies of the libraries. None of the 56 pairs held every row within 12 %. The best,
  0.1 ns rising with 55 % falling, held 68 and timed the chain of four
  prelay_nand2_hv_2 at tt_025C_1v80 of prelay_hv 17.7 % fast. A falling
  window past 55 % timed fast nets into falling receivers 19 % slow or
  more.
* Two rows that OpenSTA times alike, inv_1 driving 16 inv_1 from port in
  with the copies' outputs open and with 5 fF on each, take 319.6 and
  270.4 ps in ngspice, so no figure brings both nearer than 8.3 %.
* A chain also turns on the shape of the net. In that chain at
  tt_025C_1v80, a falling net loaded by four A pins reaches 50 % within
  1.2 % of OpenSTA's arrival, but its 20-80 % time is 0.482 ns against
  OpenSTA's 0.362 ns, and the next stage takes 0.651 ns in the chain
  against 0.535 ns from a linear ramp of the same 20-80 % time, the edge
  that the delay tables assume.
* Figures fitted to the rows of one corner do hold them: the rising and
  falling figures of inv_1 and nand2_2 at ss_100C_1v60, of nand2_2 of
  calibration_extracted and of prelay_nand2_hv_2 at tt_025C_3v30, scaled
  in steps of 3 %, hold the rows of their corner that they load within 8.1
  to 10.4 %, with the rising figure 9 to 12 % below the written one and
  the falling one 3 to 9 % above. They are fitted to the rows that test them and give
  no figure to a pin that no row loads.

``make check-gate-paths`` fails on any row outside 20 %, and
reports/timed_paths.md (section 3) gives each row's error, how many lie
within 10 %, and the kit library's error on the rows of kit cells. The
written windows were chosen on the rows of issue 53, so those rows do not
test the choice.

Leakage is the power delivered by the VPWR and VPB sources at the operating
point of each input state (``gmin=1e-15``), written as ``leakage_power``
with its ``when``; ``cell_leakage_power`` is the mean over the states. At
the default gmin of 1e-12 S the gmin current is of the order of the leakage
itself.

Internal energy (``rise_power`` and ``fall_power``) is the energy delivered
by the VPWR and VPB sources over the window of the point, less the dc
leakage power of the start state times the time up to the input's 50 %
crossing, less the dc leakage power of the end state times the rest of the
window, and less ``C_load * vdd^2`` on a rising output. Both leakage figures
are those of the leakage deck's operating points at the corner. A falling
output of a small inverter gives a negative figure: the input driver's
charge flows back into VPWR through the pfet's gate capacitance.
Input pins carry no ``internal_power`` group, so the energy of an input
edge that does not move the output (a NAND2 input toggling while the other
input is low, or A of ebufn_2 toggling while TE_B is high) is not in the
library.

The leakage is never a sample of the transient supply current. Earlier
libraries took the end state's leakage as one sample of that current at
the end of the window times the window's length. Under the trapezoidal rule
that sample rang by microamperes against a dc current of picoamperes (see
section 3), so the committed prelay library of 552d615 held 0.0570 pJ for
prelay_rpt_hvt_7 fall_power at tt_025C_1v80, 0.0531 ns and 1.14 fF, where
the definition then gave 0.0442 pJ, 22 % less. The delay deck no longer
samples the supply current at all, and tests/test_power.py recomputes the
energy of that point from the recorded output of tests/cases by hand.

The window of a point starts at time 0 and ends three settling times after
the input ramp. The tables and the playback below use the same window, and
at its end the input ramp must have ended and the output must lie within
0.1 % of vdd of its rail. Both are checked at every table point and every
playback point, and a point that fails stops the build or the check. A
window that stops when the output settles misses the short-circuit energy
of the first stages while a slow input still ramps: for prelay_rpt_std_7 at
tt_025C_1v80, 1.5 ns and 0.5 fF the output settles at 1.77 ns while the ramp
ends at 2.60 ns. The settling time (six output transitions) brings the
output within 0.1 % of its rail, but the supply current approaches a
leakage of picoamperes only after about 20 output time constants. A probe
of every CI cell and corner on 2026-12-23, with four loads of each table run
four times as long, found the current within 1 % of its dc level after at
most 2.6 settling times (prelay_rpt_hv_7 at tt_025C_1v80), apart from the
NAND2 stack below; the window therefore runs three.

The energy that the window leaves out is bounded per table. At the table's
point of least magnitude, in the side state written there, one run of
decks/energy_tail.sp.j2 takes the end state's dc current from an operating
point and then runs the edge on to 10 ms of simulated time with its largest
step 10 us. The tail is the supply energy from the window end to the last
time point at which the current lies more than 1 % from that dc current,
less the dc current times vdd over the same time. It must stay under half
the playback's bound, 2.5 % of the table value's magnitude or 1 fJ,
whichever is larger, because many falling-output tables hold values near or
below zero. A table whose tail misses is left out of the written library
(its ``rise_power`` or ``fall_power`` group is not written), and a run whose
current is not within 1 % of its dc level by 10 ms stops the build with the
arc named. The tails are written into the tables (build/tables), and
``make check-power`` lists them in build/check/tails.csv, which ``make
report`` prints in reports/cells.md and reports/calibration.md.

The bound replaces a rule that the supply current at the window end lie
within 1 % of the end state's dc current, which NAND2 tables miss by
construction. When B falls with A high, the node between the two nfets
charges through the A nfet alone, whose current falls as the node rises, so
the cell reaches its dc state only after milliseconds: doc/stack_tail.sp
runs prelay_nand2_std_2 at tt_025C_1v80 (0.0531 ns, 8.79 fF) to 10 us, and
the supply current is 6.6 nA at the window end (5.1 ns), 0.29 nA at 100 ns
and 3.0 pA at 10 us against 0.33 pA dc. The energy left is small against
the table, as the tails of the CI libraries of 2026-12-24 show (``make
lib`` and ``make check-power``, build/check/tails.csv, printed in
reports/cells.md and reports/calibration.md). All 140 energy tables met
the bound. The largest tails are those of the NAND2 B input with the output
rising, each at 0.5 fF, where its table is least:

=====================================  ============  ==========  ==========  =======  =======
Cell, library and corner               Least value   Tail        Settled     Bound    Share
=====================================  ============  ==========  ==========  =======  =======
prelay_nand2_std_2, tt_025C_1v80       17.43 fJ      0.648 fJ    0.50 ms     1.00 fJ  65 %
prelay_nand2_std_2, ff_n40C_1v95       20.03 fJ      0.634 fJ    8.11 ms     1.00 fJ  63 %
prelay_nand2_hv_2, tt_025C_1v80        24.86 fJ      0.757 fJ    0.04 ms     1.00 fJ  76 %
prelay_nand2_hv_2, tt_025C_3v30        96.05 fJ      1.325 fJ    0.08 ms     2.40 fJ  55 %
nand2_2 extracted, tt_025C_1v80        19.45 fJ      0.954 fJ    1.34 ms     1.00 fJ  95 %
=====================================  ============  ==========  ==========  =======  =======

The extracted sky130_fd_sc_hd__nand2_2 comes nearest to its bound, and the
ff_n40C_1v95 tail of prelay_nand2_std_2 nearest to the 10 ms limit. The
current of every other table lies within 1 % of its dc level no later than
27 ns after the window end, and its tail is at most 0.001 fJ.

The energy tables are played back by ``make check-power``
(decks/power_check.sp.j2), because signoff holds energy only within a
factor of 1.35. The written table is read from each merged library of the
cell lists and compared at its four corners and at the centre of its last
cell with a direct run. That deck supplies VPWR and VPB through 0 V
ammeters from one source, takes the dc current of the end state and of the
start state from two operating points of its own, runs the edge over the
window of the tables, integrates the ammeter currents, and forms the
energy in ngspice's control language with the same definition. Where a
table has several side states, the state with the largest delay is taken,
as in the tables. A point passes within 5 % or 2 fJ, whichever is larger,
and the check also tests the two window conditions at its points. The
points of the review table in reports/cells.md are played back beside the
fixed points. The figures of a run go to build/check/power.csv, which
``make report`` reads.

5 Three-state outputs
=====================

A three-state cell (sky130_fd_sc_hd__ebufn_2) is listed with a ``three_state``
condition beside its function. The data arcs (A to Z) are timed with the
driver enabled. The enable arcs (``three_state_enable``, TE_B falling) start
with Z at the other rail, set with ``.ic`` in the delay deck, and are
measured as ordinary delay, transition and internal energy tables.

OpenSTA counts the written capacitance of Z in the load of the net that Z
drives, beside the pins it loads and the wire, so the tables of every arc
into Z are indexed by that total. The deck's load capacitor is the index
less Z's written ``rise_capacitance`` for a rising output and its
``fall_capacitance`` for a falling one, and Z's own diffusion sits inside
the cell, as it does on the net. For ebufn_2 at tt_025C_1v80 the index of
a rising output therefore starts at 6.46 fF for a deck load of 3.25 fF.
signoff re-simulates a table point with a load capacitor equal to the
index, which is not this definition. In its runs of calibration and
calibration_extracted (signoff 1.6c, 2026-12-25) the arcs check missed the
data and enable tables of ebufn_2 by up to 34 % (plain) and 41 %
(extracted) in slew, and those items stand on signoff/pending with a
reason that starts with ``tool:``. ``make check-disable`` plays back these
tables in its place, as below.

Into a capacitive load a released output keeps its level (ebufn_2 holds Z
near 1.87 V after TE_B rises), so a disable arc has no 50 % crossing. The
disable arcs (``three_state_disable``, TE_B rising) are therefore measured
into a resistive pull to the opposite rail, with the definition below.

==========================  ===================================================
Item                        Definition
==========================  ===================================================
pull                        50 kohm from Z to the opposite rail, beside the
                            load capacitor of the table point
held level                  Z at 0.1 ns, before the TE_B ramp; it must lie
                            within 20 % of vdd of its driven rail
end of the delay            Z has moved by 10 % of vdd from the held level
                            toward the pull
start of the delay          TE_B crosses 50 % of vdd
``cell_rise``               the output leaves a driven 0 (0 to Z), pull to vdd
``cell_fall``               the output leaves a driven 1 (1 to Z), pull to 0
transition                  written as a scalar 0, because a released output
                            has no driven edge
==========================  ===================================================

The pull must be weak against the driver and strong enough to move the
released node in a window of a few ns. The ebufn_2 pull-up is weak: at
tt_025C_1v80 a 10 kohm pull holds Z at 1.03 V and a 50 kohm pull at
1.65 V, and at ss, 100 C and 1.6 V the 50 kohm pull still holds it at 1.41 V
(88 % of vdd). A fixed crossing at 50 % of vdd would measure the pull's RC
time rather than the release, so the delay ends after a move of 10 % of vdd.
The delay still grows with load (about 0.12 R C), and at slow TE_B ramps the
1-to-Z figure is negative, because the pfet weakens before TE_B reaches 50 %.
OpenSTA reads a disable arc without transition tables with a warning; the
scalar 0 lets the other arcs into Z set its slew. The kit's own disable
tables follow another definition and are not compared.

signoff does not simulate disable tables, and it takes the data and enable
tables at another load, so ``make check-disable`` plays back every table
of an arc into Z. The written table is read from the Liberty file,
interpolated bilinearly and compared with a separate ngspice deck whose
load capacitor is the point's index less Z's written capacitance of the
table's output edge. The
disable deck (decks/disable_check.sp.j2) measures the disable definition
with one ``meas ... trig ... targ``. The driven deck
(decks/three_state_check.sp.j2) measures the delay from the input threshold
to the output threshold and the transition between the slew thresholds
(times the library's slew derate), each with one ``meas ... trig ... targ``,
and starts an enable arc's output at the other rail. Each table is played
back at five points: a grid point (the corner of the middle cell with the
least value, where the percentage limit is tightest), a point between grid
points in slew only, in load only, in both axes, and the centre of the last
cell. A point passes within 5 % or 2 ps. ``make check-disable`` plays back
the calibration libraries at each of their corners (tt_025C_1v80,
ss_100C_1v60 and ff_n40C_1v95) and the extracted one at tt_025C_1v80. The
figures of a run go to build/check/disable.csv, which reports/errors.md
reads, and to build/check/three_state.csv.

The pin capacitance of Z is taken with the driver off (TE_B high) in both
states of A, with Z driven by the ramp source and no load capacitor. Inside
the released driver the stack nodes float, so the rising and falling
figures of Z differ by about 7 %. The capacitance of TE_B is taken in both
states of A.

6 Grids
=======

cells/grids.yaml holds the axes of every arc and output edge per corner and
cell. For a kit cell ``make grids`` starts from the kit's index points (for
an own cell, see section 8) and adds the arithmetic midpoint of an interval
wherever a direct run at an axis midpoint or a cell centre differs from the linear or bilinear value of its neighbours
by more than 2.5 % and more than 1 ps in delay or transition, or by more
than 2.5 % and more than 1 fJ in internal energy, for at most three passes.
Energy is refined because it bends where timing does not: before it was,
the centre of the last cell of prelay_nand2_hv_2 fall_power at
tt_025C_3v30 (1.29 ns, 0.137 pF) read 15.5 fJ from the table against
12.0 fJ from a direct run. A pass tests only the intervals that the previous pass made.
The settling times come from a probe at the ends of the axes: six times the
largest output transition at the least load (at least 1 ns), and six times
the transition per pF at the largest load. CI characterises on the committed
grids and does not refine.

Each grid records what it was refined on: ``netlist_sha256``, the SHA-256
of the SPICE lines of the cell's subcircuit with comment and blank lines
left out (the header of an own netlist names the list that wrote it), and
``method``, the refinement method's version (``METHOD`` in prelay/grids.py,
raised with any change to refinement, the delay deck or its measurement
that would give other axes). ``prelay grids`` refines only the grids whose
record is missing or differs (``--all`` refines every grid of the list),
and ``prelay lib`` refuses a grid whose record is missing or differs. A
library's slew end at a corner stays as the grid file records it, so a
cell added to a library takes the end of the cells already there; where no
end is recorded, it is found from every cell of the library at that corner.
The records of the grids refined at 3684b59 (every cell of cells/ci.yaml
and of both calibration lists) were written at netlists byte-equal to those
of that commit.

7 Checks against second simulations
===================================

Each figure that signoff does not re-simulate is compared at one point of
inv_1, or of ebufn_2 for the released output, with an analysis of another
kind (tests/test_second_simulation.py).

=================  =========================================================  ======
Figure             Second simulation                                          Limit
=================  =========================================================  ======
rise and fall      ac at 1 MHz with the pin and the output held by sources:   3 %
capacitance        the pin's capacitance integrated from the start state
                   over a sweep of the pin to its level (80 % rising, 50 %
                   falling), then its transcapacitance to the output over
                   a sweep of the output to the level that the transient
                   reached there (181 steps each)
leakage per        transient that switches the input into the state and       10 %
``when``           averages the supply current from 150 ns to 200 ns
rise_power and     separate deck with the load behind an ammeter: supply      10 %
fall_power         charge less the load's own charge and less leakage from
                   an operating point, each edge in its own window
Z capacitance,     ac admittance of Z at 1 MHz over a dc sweep of Z (10 mV    5 %
driver off         steps) with TE_B high, the larger of the two states of A
=================  =========================================================  ======

The input charge of inv_1 is a function of its pin and output voltages
alone, so the charge along any path between two states equals the charge
that the transient drew between them. The check characterises inv_1 with
the slew axis end and settling times of cells/grids.yaml at tt_025C_1v80,
so its capacitance deck is the one that wrote the committed library, and
it also requires the committed figures to equal its own within 0.1 %. The
rising capacitance of inv_1 lies 32 % above the falling one and 6 % above
the charge over the whole swing, and the falling one 20 % under it (pytest
of tests/test_second_simulation.py at tt_025C_1v80: 2.18 and 1.65 fF
written, 2.18, 1.66 and 2.06 fF by the ac path). The rising charge up to
the threshold, 2.29 fF (section 4), lies 5 % above the rising figure. So a
swapped edge, a charge over the whole swing or up to the wrong level, and a
factor of 2 fail the check. The two leakage states of inv_1 differ by a factor of 12
and its rising and falling internal energies by more than 20 %, so a
swapped ``when`` or a swapped edge fails the check, as does a factor of 2. The Z capacitance of
ebufn_2 with the driver on (TE_B low) is 2.61 fF by the same ac method,
16 % under the 3.12 fF with the driver off, so a capacitance taken with the
driver enabled fails the check.

8 Own cells
===========

An own cell list (cells/ci.yaml, cells/library.yaml) sets ``kit_cell: false``
and describes each cell by the keys below. An unknown key, a missing
required key, a width or length outside the device's range, a flavour or
kind outside its table, a width off the 5 nm grid, a non-positive size,
ratio or count and a corner temperature outside -40 to 125 C are errors
that name the file, the cell and the key.

The ``corners`` key maps each library that the cells form to its list of
corners, because the 1.8 V flavours and the thick-oxide flavour are
characterised at different supplies. A library of the cells with no list,
a list for a library that no cell forms and a corner named twice in one
list are errors. A kit cell list forms one library named after its file
(``calibration`` for cells/calibration.yaml). A corner is named as the kit
names its libraries, and a name that disagrees with the process, supply or
temperature is an error, as are a temperature that is not a whole number of
degrees and a supply that is not a whole number of 10 mV. The reference
corner of a library is tt at 25 C and the nominal supply of its flavours
(tt_025C_1v80 for prelay, tt_025C_3v30 for prelay_hv). Its load ends set
the axes of the other corners, and a list that lacks it is an error.

A corner whose supply lies above the rating of the devices of any cell in
its library is an error that names the corner, the flavour and the
rating, before any deck is rendered. The ratings are given once in
prelay/flavours.py with their sources, in the table below. Kit cells take
the rating of the 1.8 V devices.

=========================  ========  ==================================================
Devices                    Rating    Source
=========================  ========  ==================================================
01v8 (std, lvt and hvt)    1.95 V    highest supply of the kit's hd Liberty corners
                                     (ff_n40C_1v95 and ff_100C_1v95)
g5v0d10v5 (hv)             5.0 V     gate rating that the device name gives
=========================  ========  ==================================================

==========  ========  ==========================================================
Key         Required  Meaning
==========  ========  ==========================================================
name        yes       prelay_KIND_FLAVOUR_DRIVE, checked against kind and flavour
kind        yes       inv (one inverter), rpt (tapered inverter chain), buf (two
                      stages), nand2
flavour     yes       std, lvt, hvt or hv
unit        yes       wn_um, wp_um and l_um of the unit inverter
stages      rpt, buf  rule (geometric or zhou), first, count, and ratio (geometric,
                      e when absent) or a and epsilon (zhou)
size        inv,      multiple of the unit widths for every device
            nand2
finger_um   no        largest single device width, 2.0 when absent, one number or
                      nfet and pfet widths
==========  ========  ==========================================================

The flavour table (prelay/flavours.py) is the one place where a flavour
becomes a device name. Its ranges are the extent of the bins of the
combined models, which cover each range without a gap, and
tests/test_flavours.py reads the bins back from the model file.

==========  ===========================  ===========================  ===============
Flavour     nfet                         pfet                         L (um)
==========  ===========================  ===========================  ===============
std         nfet_01v8                    pfet_01v8                    0.15 to 20.2
lvt         nfet_01v8_lvt                pfet_01v8_lvt                0.35 to 20.2
hvt         nfet_01v8                    pfet_01v8_hvt                0.15 to 20.2
hv          nfet_g5v0d10v5               pfet_g5v0d10v5               0.50 to 20.2
==========  ===========================  ===========================  ===============

Every device is 0.42 um to 1010 um wide. The lvt nfet has bins from
0.15 um, but the cell list gives one length to both devices, so an lvt cell
needs at least 0.35 um.

Stage i of a chain (i = 0 at the input) is S_i times the unit widths, with
S_i = first * ratio^i (geometric) or S_i = first * a^i * (1 + epsilon)^(i(i+1)/2)
(Zhou's pseudo-fixed ratio). A chain with an odd stage count is inverting
(output Y, function !A), and an even one is not (output X, function A). The
NAND2 has both pfets and both nfets at size times the unit widths, with the
nfet of A next to the output, as the kit's nand2_1 is drawn. reports/cells.md
gives the stage count ln(C_L / C_g) beside the count used, with C_g the
written capacitance of A and C_L the end of the load axis.

The netlist (build/netlist/CELL.sp, from decks/cell.sp.j2) has the ports in
the kit's order and one device a line. A device wider than finger_um is split
into the fewest equal fingers that fit, each rounded to the 5 nm grid and
written as its own instance, so a split can move the total width by a few nm.
finger_um may give the nfet and pfet widths apart (``{nfet: 0.65, pfet:
1.0}``), as the hd rows place their fingers. No line carries m=.

Every device carries drain and source geometry (ad, as, pd, ps), because
the sky130 device subcircuits default all four to 0 and a device without
them has no junction capacitance. The geometry follows a diffusion rule.
The fingers of each device type are laid in a row, source and drain
alternating: the stages of a chain from input to output, and the A device
of a NAND2 before the B device. A device continues the row on a shared
diffusion where one of its nets is the net at the end of the row. Otherwise
it starts a new row, turned so that its far end can be shared with the next
device, and on its source where both turns can. A diffusion at the end of a
row is ``end_um`` long, and a diffusion between two fingers is
``shared_um`` long and split between them, each finger taking half of its
length at its own width. The perimeter includes the gate edge, as magic
extracts it (the models use permod = 1). A finger of width w therefore gets
a = end_um w and p = 2 end_um + 2 w at an end diffusion, and a = shared_um w
/ 2 and p = shared_um + w at a shared one.

The lengths are constants of the flavour table, given below.

=============  ========  ===========  ====================================================
Flavours       end_um    shared_um    Source
=============  ========  ===========  ====================================================
std, lvt, hvt  0.26      0.27         extracted hd cells (inv_1, buf_8, nand2_2)
hv             0.265     0.28         estimate from the magic tech file, no extraction
=============  ========  ===========  ====================================================

The 1.8 V lengths are read off the C-only extraction that ``signoff
extract`` writes for the kit's cells (inv_1: nfet w = 0.65 um, ad = 0.169
um2, pd = 1.82 um; buf_8 and nand2_2: ad = 0.08775 um2, pd = 0.92 um at w
= 0.65 um). They equal the sums of the kit's magic technology rules:
licon.11 for a standard-cell gate (0.05 um), licon.1 (0.17 um) and
licon.5a (0.04 um) for an end, and 0.05 + 0.17 + 0.05 um between two
gates. For a thick-oxide gate licon.11 is 0.055 um, which gives 0.265 um
and 0.28 um. No extracted thick-oxide cell is on this machine, so the hv
lengths are an estimate that no extraction confirms.

tests/test_geometry.py writes twins of four extracted calibration cells
(hvt flavour, the kit's fingers) and compares each device's ad, as, pd and
ps with the extraction in tests/fixtures/extracted, matched by device type,
gate net, terminal nets and width, within 5 %. inv_1, buf_8 and nand2_2
agree on every device, and the shared diffusions of clkinv_4 (0.28 um)
within 3.7 %. The ends of clkinv_4 are drawn longer than the rule and stay
in the test as listed misses, given below. ebufn_2 is not compared, because
no cell kind of the cell list describes its three-state driver.

=========  ======  ====  ===========  ============  =================
Device     Net     Type  Kit length   Kit a, p      Rule a, p
=========  ======  ====  ===========  ============  =================
X1         VGND    nfet  0.395 um     0.1659, 1.63  0.1092, 1.36
X7         VGND    nfet  0.33 um      0.1386, 1.50  0.1092, 1.36
X4         VPWR    pfet  0.345 um     0.345, 2.69   0.26, 2.52
X6         VPWR    pfet  0.305 um     0.305, 2.61   0.26, 2.52 (p within 5 %)
=========  ======  ====  ===========  ============  =================

All four lie on supply nets, where a junction adds no load to a switching
node.

The geometry adds junction capacitance on the internal and output nodes
and none on an input, which reaches gates alone. reports/cells.md (section
6) compares the libraries signed off with the geometry with a build of the
same cells on the same grids by the code of commit c431528, which wrote
none (``prelay lib cells/ci.yaml`` at tt_025C_1v80, tt_025C_1v20,
tt_025C_3v30 and tt_025C_1v80 of prelay_hv, 2026-12-23). Input capacitance
moved by 0.1 % at most. At the least slew and a 0.5 fF load the chains and
buffers grew 4.2 % to 9.6 % slower, and the NAND2s 17 % to 37 %, because
at that load the output junctions are most of what the cell drives. At the
middle load point of each table the change is 2.4 % to 7.4 %. The load
ends, where the output transition reaches the slew end, moved by 0.5 % at
most (``prelay grids cells/ci.yaml``, 2026-12-23).

The area is an estimate, and the Liberty says so in a comment beside it. A
gate column of an hd row holds 0.65 um of nfet and 1.0 um of pfet width at a
0.46 um pitch in a 2.72 um row, a cell spans one column more than its gates
need, and three at least. Of 19 hd inverters, buffers and NAND2s up to
drive 16, the rule gives the LEF area of 16 exactly, and of inv_16 and
nand2_8 6.2 % high and of buf_16 4.5 % high, because the largest cells share
more diffusion (tests/test_netlist.py).

The thick-oxide row is the hd row scaled by the kit's rules for those
devices (magic tech file). The gate grows from 0.15 um to 0.5 um and its
contact spacing by 5 nm a side (licon.11), the nwell overlap of the pfet
from 0.18 um to 0.33 um (diff/tap.8 and diff/tap.17), and a column holds
0.75 um of nfet and 1.5 um of pfet. This gives a 0.82 um pitch in a 3.47 um
row. No thick-oxide cell layout is on this machine, so the rule is not
compared with one. In both rows a gate longer than the rule's adds its
extra length to the pitch.

An own cell has no kit index, so its axes start from seven geometric points
each. All cells of a library share one slew axis end at each corner, and
each load axis ends where the cell's largest output transition, over its
arcs and edges with the input at the slew end, lies between 95 % and 99 %
of the slew end. At the reference corner the slew end is 1.5 ns, the end
of the kit's index. At another corner the slew end is the largest output
transition of the cells of the library when each drives its reference load
end, with the input at that same slew. It is found from 1.5 ns by repeated
probes until it changes by less than 2 % (at most four), never falls below
1.5 ns, and is rounded up to two significant figures. The slew end is
recorded in cells/grids.yaml (``slew_end_ns`` of the corner, per library)
and a later refinement keeps it, so that the axes do not change with the
cells of the list being refined. Removing the record lets the next
refinement find it again. The load end at that corner is then found toward
the slew end, starting from the reference load end and 1.25 times it. A
load end is found by secant steps, at most six, from 50 fF and 200 fF at
the reference corner, and a search that does not end is an error.
Refinement then proceeds as in section 6.

The slew end therefore follows the corner. At a slow corner the tables of
the reference load range reach past 1.5 ns, and the axis reaches with them;
at a fast corner the slew end stays at 1.5 ns and the load axis grows. Each
input pin is written with ``max_transition`` at the end of its slew axis
and each output with ``max_capacitance`` at the end of its load axis, so
that OpenSTA reports a load or slew past the tables instead of
extrapolating. The library build fails, naming the cell, if the slew axes
of a library at a corner do not share one end, if that end is not the
recorded one, or if any output transition in its tables lies above it.
The calibration cells keep the kit's index, whose tables reach past their
own slew axis (inv_1 holds 1.91 ns on a 1.5 ns axis), so the check does not
apply to them.

The refinement of cells/ci.yaml (``prelay grids cells/ci.yaml``, run on
2026-12-22) recorded the slew ends below, and the refinement with drain and
source geometry (2026-12-23) kept them. The cell that sets each one is
the one whose transition at its reference load end is largest there. The
hv repeater lies within 0.3 % of the hv buffer at both reduced supplies, and
at ff_n40C_1v95 the largest transition (1.31 ns, the NAND2) lies below
1.5 ns.

=========  ============  ==============  ==================
Library    Corner        Slew end (ns)   Set by
=========  ============  ==============  ==================
prelay     tt_025C_1v80  1.5             reference
prelay     tt_025C_1v50  2.2             prelay_rpt_hvt_7
prelay     tt_025C_1v20  5.3             prelay_rpt_hvt_7
prelay     ss_100C_1v60  2.1             prelay_rpt_lvt_8
prelay     ff_n40C_1v95  1.5             least value
prelay_hv  tt_025C_3v30  1.5             reference
prelay_hv  tt_025C_2v50  2.1             prelay_buf_hv_4
prelay_hv  tt_025C_1v80  3.7             prelay_buf_hv_4
=========  ============  ==============  ==================

9 Kit corners and the parasitic share
=====================================

The calibration list holds the kit's three corners that the own libraries
also ship: tt_025C_1v80, ss_100C_1v60 and ff_n40C_1v95, each with the kit
process of its name and its own grids (``make grids`` from the kit's index
points of that corner). signoff/calibration.toml names all three, so that
signoff's reference check holds the kit median at each to the
specification's 25 % for plain netlists and its arcs check re-simulates
each; reports/calibration.md gives, per corner and arc class, the median
and worst error and the median own-to-kit ratio from the run's
models/reference.CORNER.csv.

At ss_100C_1v60 every calibration cell is faster than the kit's table in
most classes, most of all in cell_fall. To measure how much of that gap the
layout's capacitance explains, ``make extract`` extracts inv_1 and nand2_2
from the kit's layout (the mag views) with magic/extract_c.tcl: capacitance
and coupling capacitance, no resistance, the .ext files pointed at
build/extract with ``extract path`` so that nothing is written into the
kit. ``make parasitics`` (prelay/parasitics.py) characterises the kit's
plain netlist and the extracted one with the same engine and the same
settling probe, on the kit's own index points of tt_025C_1v80 and
ss_100C_1v60, so that every own figure meets a kit figure without
interpolation, and writes the medians to reports/parasitics.json, which
``make report`` puts into reports/calibration.md. The extracted netlist
keeps the kit's port order; a netlist whose ports differ from the kit
cell's, or that is missing, is refused. The extractions are built, not
committed, and neither target is part of CI.

The five calibration cells are also characterised from the netlist that
signoff itself simulates for extracted netlists: ``make extracted`` runs
``signoff extract signoff/calibration_extracted.toml``, which writes the
C-only extraction of each kit cell to build/extracted/CELL.spice, and
cells/calibration_extracted.yaml (``netlist: extracted``) takes exactly
those files, with their subcircuits' ports checked against the kit's
order. A missing file is an error naming the command that writes it; the
plain netlist is never taken instead. The list keeps its grids in
cells/grids_extracted.yaml (its ``grids`` key), refined by ``make grids``
from the kit's index points as the plain ones are. signoff holds that
library to the specification's 10 % at tt_025C_1v80 only: at ss_100C_1v60
the extracted median at the kit's index points is 14.9 %, and at
ff_n40C_1v95 the extracted ebufn_2 does not characterise (signoff/pending
gives both with their figures). The report puts the plain and extracted
medians side by side per corner, cell and class.

The share of the gap that the capacitance explains is read from the median
error: the plain median less the extracted one, over the plain one. The
median own-to-kit ratio gives the direction, and the report names the
class with the largest median left after extraction. signoff's
``unlike_kit`` is not set, because the ss median stays within 25 %.

10 Noise margins
================

The margins of a flavour come from the dc transfer curves of its unit
inverter and of each input of its unit NAND2, the other input held at vdd.
The unit is the one that every cell of the flavour in the list shares, and a
list whose cells of one flavour have two units is refused. decks/vtc.sp.j2
holds the three stages in one deck, and one ngspice session per library
corner and flavour sweeps each input from 0 to vdd in 1 mV steps with
``reltol=1e-6``. ``make lib`` runs these sessions in the pool of the library
build and writes the levels and margins to build/noise/margins.json. The
tolerance is tightened because a sweep at the default tolerance can show a
numerical slope below -1 near a rail.

The session prints each curve with ``print`` to ten digits, and the table is
read in Python. The slope is taken by central differences. The switching
point VM is the input at which vout = vin, interpolated linearly. From VM
the curve is followed down and up to the first point whose slope is no
longer below -1. V_IL and V_IH are the inputs at which the slope,
interpolated linearly, is -1, and V_OH and V_OL are the outputs there. A
numerical -1 crossing near a rail is passed over, because only the
crossings nearest VM count. The margins follow the paper's Definition 1:

    NM_H = V_OH - V_IH

    NM_L = V_IL - V_OL

The conditions below stop the run with an error that names the flavour,
corner and stage.

* The output at either end of the sweep is not within 1 % of vdd of its
  rail.
* The output crosses vout = vin more than once or not at all.
* The slope at VM is not below -1, or stays below -1 to an end of the
  sweep, so that no unity-gain pair brackets VM.
* NM_H or NM_L is at or below zero.
* A line inside a printed table is neither a heading nor a row, a table is
  cut short or missing, or its row count differs from the sweep's length.

ngspice buffers its standard output but not its warnings, and a model
warning of the next point could land inside a row of the table. The engine
therefore runs ngspice under ``stdbuf -oL``, which keeps each line whole.

Each library corner carries the groups below, built from the sweeps at that
corner. vimin, vimax, vomin and vomax are the rails, the range swept.

=================  ==============================  ==========================================
Group              Name                            Levels
=================  ==============================  ==========================================
input_voltage      FLAVOUR_inverter                vil = V_IL, vih = V_IH of the unit inverter
input_voltage      FLAVOUR_nand2_A, _nand2_B       vil, vih of the NAND2 input swept
output_voltage     FLAVOUR_inverter                vol = V_OL, voh = V_OH of the unit inverter
output_voltage     FLAVOUR_nand2                   the larger V_OL and the smaller V_OH of
                                                   the two NAND2 inputs
=================  ==============================  ==========================================

The inputs and outputs of repeaters and buffers name the inverter groups of
their flavour, and the NAND2 pins name the NAND2 groups. The first stage of
every repeater and buffer in the lists is the unit inverter. A NAND2 of size
2 differs from the unit NAND2 only in the width bins of its devices, which
this method does not sweep. The output levels of a multi-stage cell are
those of a single stage at its unity-gain inputs, a conservative figure,
because the curve of the whole chain is steeper.

The crosstalk flags read a receiver's margin through ``noise.margin``: NM_L
of the flavour's unit inverter at the corner for a victim held low, and
NM_H for a victim held high. The Liberty groups hold levels, not margins,
so a swap of the two margins leaves the library unchanged. ``make
check-noise`` therefore sweeps every stage again (decks/vtc_check.sp.j2,
0.25 mV steps, ``reltol=1e-5``) and takes VM, V_IL, V_OH, V_IH and V_OL with
ngspice ``meas`` on ``deriv`` of the output: V_IL at the last fall of the
slope through -1 before VM, and V_IH at its first rise through -1 after VM.
The check forms NM_H and NM_L from these levels and compares each with the
margin that ``noise.margin`` returns, within 5 mV, and writes
build/check/noise_margins.csv. The planted fault tests/faults/nm_swap_hvt.patch
swaps the hvt margins where they are assigned, and the check must fail on
it. The copy that signoff plants a fault in has one worker and a build path
of its own, so none of the build's sweeps come from the cache there, and the
fault's build and check take the hvt flavour alone (``make margins
NOISE_OPTIONS='--flavour hvt'``). reports/noise_margins.md tabulates the
levels and margins of the run with the SHA-256 of the margins file and of
each unit netlist, which no build folder changes.

The kit's CCS noise libraries (ff_n40C_1v95 and ss_n40C_1v60) describe the
first stage of inv_1, clkinv_4 and nand2_2 by a ``dc_current`` table over
input and output voltage (``ccsn_first_stage``, template ``ccsn_dc``, whose
variable_1 is the input voltage). ``prelay noise-kit`` (prelay/noise/kit_reference.py)
takes the output voltage at which the current is zero at each input point
from 0 to vdd, interpolated linearly along the output axis, as the stage's
transfer curve, and judges it with the same unity-gain rule as the own
sweeps. A crossing within 0.1 mV of a rail is taken at the rail, because the
tables hold up to about 5e-7 mA at the rails in place of zero. The same
cells' plain netlists are swept at the same corners with decks/vtc.sp.j2,
and reports/noise_kit.md gives V_IL, V_IH and VM of both. The kit's input
axis steps 97.5 mV at 1.95 V and 80 mV at 1.60 V, and its figures come from
extracted netlists, so the comparison is reported and never gated. The
kit's tables are read and never written into a library.

The same first stage groups hold ``propagated_noise_high`` and
``propagated_noise_low`` (template ``ccsn_pnlh`` over input_noise_height,
input_noise_width, total_output_net_capacitance and time): seven glitches a
pin and output level, each with the samples of the output around its
extreme. ``prelay noise-kit`` runs each of them on the plain netlist with
decks/glitch.sp.j2 in its single-run form (the given height alone, the
output waveform printed). The kit does not state its glitch shape, so the
triangle of section 13 is used, its width taken as the kit's width at half
height and its height from the input's rail. The other inputs are held
where the output follows the glitched one. Each run lasts the glitch plus
the cell's settling time at the load from its timing grid at ff_n40C_1v95
and ss_100C_1v60, because the grids hold no ss_n40C_1v60 corner, and a run
whose output does not return to half its peak fails.

The propagated peak is the greatest deviation of the output from its quiet
rail toward the other rail, taken from the printed waveform
(prelay/noise/propagation.py). It is signed, because a short glitch first
kicks the output beyond its rail through the Miller capacitance: a 20 ps,
0.9 V glitch into 2 fF kicks the resting-high output of inv_1 at
ff_n40C_1v95 142.7 mV above vdd and then dips it 104.6 mV (a direct run
read with ngspice's own ``meas ... MIN`` and ``MAX``). The width is the
output pulse's width at half that peak. An output that never leaves its
rail toward the other one has no width, and neither has a pulse that the run
ends before it returns, and both fail. The kit's peak is vdd less the least
sample of a ``propagated_noise_high`` waveform and the greatest sample of a
``propagated_noise_low`` one. reports/noise_kit.md lists both peaks at every
kit glitch with their difference and the own width, reported and never
gated.

11 Rules for parts not built yet
================================

The rules for the propagation tables that stood here (a height axis
through the flip height with playback there, and output widths at half the
peak written and played back at the same points) are built in section 14.
The noise tables of the full library that signoff/pending lists follow
sections 13 and 14 when they are built.

12 Line energy
==============

``make energy`` (prelay/energy.py, decks/energy.sp.j2) runs the repeated
lines of use case 4 in one ngspice session a library: prelay_rpt_std_7 on
the paper's wire and on met3 at tt_025C_1v80, tt_025C_1v50 and
tt_025C_1v20, and prelay_rpt_hv_7 on the paper's wire at tt_025C_3v30,
tt_025C_2v50 and tt_025C_1v80, each supply a point. Every line of 1, 2, 5
and 10 mm is in the session side by side, all driven from one ideal input
source. A line is the timed line of doc/wire.rst, section 5, at another
length: a driver, segments of 10 pi sections each with a repeater after
each, and a receiver, and its segment count is the least that keeps each
segment no longer than the timed line's (1.67 mm on the paper's wire, 1 mm
on met3), so 1, 2, 3 and 6 segments on the paper's wire and 1, 2, 5 and 10
on met3. Every supply runs the same segment count, which is within
max_capacitance at each of the corners, and the run checks that.

The driver and the repeaters of a line draw from its own VPWR and VPB
sources; the receiver draws from a source of its own that is not
measured, so a line's energy holds its driver, its repeaters, its wire and
the receiver's input, and not what the receiver spends inside. The input
rises at 0.1 ns and falls after the rising edge's wait, each edge a linear
ramp of 100 ps transition between the kit's slew thresholds (167 ps from
rail to rail). Each wait is ``WINDOW_SETTLES`` (3) times the settling time
of the slowest line, the sum of the settling times of its stages from the
cells' grids, each for its segment's capacitance. Two operating points of
the same circuit, with the input held low and held high, give each line's
dc supply current in both states. Energy per transition is

    E = vdd * (Q - I_start * t_1 - I_other * (t_2 - t_1) - I_start * (t_end - t_2)) / 2

where Q is the charge drawn from the line's two sources from 0 to the
window end, t_1 and t_2 the input's 50 % crossings, I_start the dc current
of the start state and I_other that of the other state. The output must be
within 1 % of vdd of its rail before the second edge and at the window end,
and the delays are the input to receiver-input 50 % delays of each edge.

The largest time step is the wait over 400 (at least 10 ps). The input's
corners are breakpoints and the truncation-error control refines the
edges. A run of every point at the timing decks' ramp step (6.7 ps), on
2026-12-24 with the tree of 274022e and the energy files, moved no energy
by more than 0.36 % (prelay_hv, 1 mm at 3.3 V) and no delay by more than
10.2 ps, 0.1 % (prelay_hv, 10 mm at 1.8 V), and took 436 s against 89 s on
two workers of a loaded machine.

The hand check is half the switched capacitance times vdd^2 at 1 mm and
the nominal supply of each library and wire (architecture, section 9). The
capacitance is the wire's (the wire file's per-length value times the
length) and the gate inputs of the stages of the cells that the line's
sources drive: the input charge of the cell over the whole swing over
vdd, which ``make lib`` keeps in the cell's model (build/tables) beside the
written pin capacitance, times the sum of the stage sizes over the first
stage's (11.1 for the sizes 1, 2.72 and 7.39), once for each of the
segments + 1 cells. The drain junctions and gate overlap of the stages'
outputs are left out, so the simulation lies above the hand figure by them
and by the short-circuit share, and it must lie from 0 to 25 % above it; a
miss fails ``make energy`` after the figures are written. In the run above
the simulation lay 12.7 % above on the paper's wire and 10.0 % above on
met3 for prelay_rpt_std_7 at 1.8 V (0.379 against 0.336 pJ, 0.468 against
0.425 pJ), and 19.7 % to 20.1 % above for prelay_rpt_hv_7 at 3.3 V by the
step used. A factor of 2 in the halving or an energy over one edge alone
falls outside that band. reports/energy.md holds the run of e7f6d5c (a
two-core CI) at the committed step, with the same hand-check figures for
prelay_rpt_std_7 and 20.1 % for prelay_rpt_hv_7.

13 Noise immunity
=================

An immunity table gives, for one input of a cell resting at one rail, the
least glitch height that flips the output, over the glitch's width and the
output load. ``noise_immunity_low`` holds the input at 0 V with a glitch
toward vdd, and ``noise_immunity_high`` holds it at vdd with a glitch toward
0 V. Heights are measured from the rail that the input rests on, widths at
half height, and both tables sit in the timing group of the arc, on a
``noise_lut_template`` over ``input_noise_width`` and
``total_output_net_capacitance``.

decks/glitch.sp.j2 holds the other inputs at a level for which the output
follows the glitched one (every such side state is run and the least flip
height is written) and drives the glitched input with a triangle. The
triangle leaves the rail at 0.1 ns, reaches its apex one width later and is
back at the rail one width after that, so the table's width is the width at
half height. The output drives a capacitance. The transient runs to 0.1 ns
plus twice the width plus the cell's settling time at the load (settle_ns
plus settle_ns_per_pf times the load, from the timing grid), with the width
over 25 as its largest step. The stop lies half a step off the step's
multiples, because ngspice-45 stopped with a time step too small at a stop
that fell on one (5.288 ns at 1.6 ps, after shorter glitches in the same
session). The deck measures the output at the glitch start, which must lie
within 10 % of vdd of its rail, and its minimum and maximum over the run.
The output flips when it crosses 50 % of vdd: a high output when its
minimum falls below vdd/2, a low output when its maximum rises above it.

The flip height is found by bisection between 0 and vdd inside the deck:
the full-rail glitch runs first, and ten bisection steps follow in the
``.control`` loop of the same point, so the written value is the least
height known to flip and lies at most vdd/1024 (1.17 mV at 1.2 V) above
the flip height. Heights pass through ngspice ``set`` variables, which
hold six significant figures (1 uV at 1 V). A session thus runs its points
whole, and the immunity sessions of ``make lib`` join the pool of the
timing sessions, where each point counts as eleven runs when sessions are
split among the workers. Where a full-rail
glitch does not flip the output, no height within the rails flips it, and
vdd is written as a lower bound of the flip height: the table then says
that no glitch between the rails flips the output at that width and load,
and the Liberty group carries a comment saying so. Such a point is played
back one-sided (section 13.2).

13.1 Grids
----------

``make grids`` (prelay/noise/immunity_grid.py) places the axes of the
tables that a cell list's ``immunity`` key names, in the ``noise_immunity``
section of cells/grids.yaml, under the same record of netlist and method as
the timing grids. The load axis starts as five geometric points from the
least to the largest load of the cell's timing grid at the corner. The
width axis starts at the knee of the smallest load, the least width at
which a full-rail glitch flips the output into that load. It is found by
doubling from 10 ps and then six bisection steps of the logarithm of the
width, and rounded up to three significant figures. From there the axis
doubles and ends at the least width at which the smallest load's flip
height lies within the criterion below of the dc switching point of the
cell's first stage (VM of the flavour's unit inverter from the transfer
sweep of section 10, taken from the rail the input rests on). The end is
taken at the smallest load because a heavy load does not approach VM at any
width that a table can hold: a 0.62 V glitch of 320 ns, 76 mV above VM,
moves the output of prelay_inv_hvt_1 into 143 fF at tt_025C_1v20 only to
1.063 V (probe run of 2026-12-24 with the deck's circuit).

Each refinement pass tests the midpoint of every width interval at every
load, of every load interval at every width, and the centre of every cell
against the linear interpolation that an STA tool reads. A midpoint is
accepted when it lies within 15 mV less the bisection step of the
interpolated value (13.8 mV at 1.2 V). Only the axis whose own midpoint
misses is split, and a centre that misses while none of its four edge
midpoints does splits the width axis. Where a corner of the interval or the
midpoint itself is a bound, the midpoint misses only where the
interpolated value lies more than the criterion above the flip height,
because such a point is played back one-sided: the table may read low
there, never high. The passes stop when no interval is split (at most
eight, or an error).

The table below gives the grids of the CI sample as ``make grids`` wrote
them on 2026-12-24 (``prelay grids cells/ci.yaml --corner tt_025C_1v20``
on the tree of this section).

========================  =====  ======  ==================  =====  ==========================  ======
Cell at tt_025C_1v20      Table  Widths  Width range (ns)    Loads  Load range (pF)             Passes
========================  =====  ======  ==================  =====  ==========================  ======
prelay_inv_hvt_1          low    22      0.0337 to 552.141   7      0.0005 to 0.143             3
prelay_inv_hvt_1          high   14      0.164 to 1343.49    7      0.0005 to 0.143             2
prelay_rpt_hvt_7          low    23      0.267 to 2187.26    11     0.0005 to 1.011             6
prelay_rpt_hvt_7          high   22      0.906 to 3710.98    12     0.0005 to 1.011             6
========================  =====  ======  ==================  =====  ==========================  ======

The passes count the pass in which no interval of the table was split.

13.2 Playback
-------------

``make check-noise`` runs ``prelay check-immunity`` after the margin check
(prelay/noise/immunity_check.py). It reads each immunity table back from
the merged Liberty of the corner, interpolates it linearly in both axes and
runs the transistor netlist at five points: a grid point (the lower corner
of the middle cell), the middle of the width interval above it at its
load, the middle of the load interval above it at its width, and the
middle of the last interval of each axis. At each point a glitch 15 mV
below the table value must not flip the output and one 15 mV above must
(at most vdd). A point that reads a bound is checked one-sided: a bound
grid point runs a full-rail glitch, which must not flip, and an
interpolated point next to a bound runs the glitch 15 mV below alone. The
flip height at each point is then bisected again inside the bracket that
those runs checked (30 mV wide where both passed, from the lower height to
vdd at a one-sided point, and from 0 to vdd where the runs do not bracket
it), to the step of a ten-step bisection over vdd, so that a passing
point costs seven runs instead of eleven. Its difference from the
table value is the error that reports/noise.md gives, the margin is 15 mV
less the size of the error (less its positive part at a one-sided point),
and the worst margin over all points is the class figure. A table that misses is left out of the merged library by a row
``noise:immunity:CELL/CORNER/GROUP`` of signoff/pending with its measured
error; ``prelay merge --pending`` drops the group, and the playback runs
such a table from its cell's own file, reports it, and fails once it
passes, so that its row is removed.

14 Propagated noise
===================

A propagation table gives, for one input of a cell resting at one rail, the
output's peak deviation from its quiet level toward the other rail
(``propagated_noise_height_low`` and ``_high``, in volts) and the width of
the output pulse at half that peak (``propagated_noise_width_low`` and
``_high``, in ns), over the glitch's width, its height and the output load.
The suffix names the rail that the glitched input rests on, as for the
immunity tables of section 13. The four groups sit in the timing group of
the arc on a ``propagation_lut_template`` whose ``variable_1`` is
``input_noise_width``, ``variable_2`` ``input_noise_height`` and
``variable_3`` ``total_output_net_capacitance``; the values are written as
one row over the loads for each width and height in turn, the height
running fastest.

A propagation point runs the glitch deck of section 13 at one height
(``propagate`` in decks/glitch.sp.j2). After the transient the deck itself
measures how far the output went below and above its quiet level, the
first sample of the run (``below`` and ``above``), the time of the output's
extreme toward the other rail (``meas ... MAX_AT`` for an output resting
low, ``MIN_AT`` for one resting high), and the width between the last
crossing of half that extreme toward the other rail before the peak and the
first crossing back after it. The levels come from the vectors
(``vecmin``, ``vecmax`` and the first sample) and the half level is itself
a vector (``let level = v(Y) - half``, measured with ``when level=0``),
because a ``meas`` result keeps seven significant figures and a ``set``
variable six, which at 1.2 V round a pulse of a microvolt or less away
(the Miller plateau of a 414 ns glitch of 23 mV into 1.3 fF moves the
hvt unit inverter's output 0.5 uV). The two crossings are found by their
count from the start of the run (decks/pulse.j2): the deck counts with
vector operations how often the output entered and left the region past the
half level up to the peak's time (widened by 1e-5 of itself, because
``meas`` keeps seven figures), and measures ``when level=0`` at the last
entry and at the exit after it. ``meas ... WHEN`` with ``FROM`` or ``TD``
returned crossings outside its window in ngspice-45: for prelay_rpt_hvt_7
at 7.25 ns into 151 fF it put the crossing back at 7.402 ns, before the
peak at 7.435 ns, where the output lay past the half level throughout.

The table code (prelay/noise/propagation.py, ``from_measures``) forms the
two deviations signed toward the other rail, ``above`` and ``-below`` for
an output resting low and the reverse for one resting high, and takes the
greater as the peak, so that a kick beyond the rail through the Miller
capacitance is never written as the peak (design review N1). A pulse whose
width is not positive, or whose peak lies outside the pulse that the
crossings bound (within 1e-5 of its time), fails. Where the other inputs
have more than one side state, the state of greatest peak is written. Only
ngspice's printed measures are cached (architecture section 4.2), so the
table code measures every table again on each run from them, and a change
to it reaches every table.

A width is resolved where the peak is at least 1 mV. The deck's tolerance
on the output is its relative tolerance of 1e-4 of the node's voltage
(0.12 mV at 1.2 V) plus ngspice's 1 uV, so a smaller pulse on an output
resting high has a shape that the simulation does not hold to better than
about a tenth of its height. On an output resting at 0 V the tolerance is
nearer 1 uV, and the floor is conservative there. The case of design review
8.3 (20 ps into 150 fF, a 449 ps output pulse of the kit's inv_1 at 1.8 V)
lies in the unresolved part of the hvt unit inverter's tables at 1.2 V:
at the first width (33.7 ps) and the largest load (143 fF) of its low
table the peak first reaches 1 mV at the 0.9 V height, and 7.7 mV at
1.2 V. The report counts the unresolved entries of each table. Such widths are written as measured and reported, and not held to
the width limit in refinement or playback, where they are counted as
unresolved.

14.1 Grids
----------

``make grids`` (prelay/noise/propagation_grid.py) places the axes of the
tables that a cell list's ``propagation`` key names, in the
``noise_propagation`` section of cells/grids.yaml, under the record of the
netlist and of its own method version. The load axis is that of the cell's
immunity table at the same rail, and the width axis doubles from the
immunity table's first width and ends at its last.

The height axis starts at the least height, of vdd / 2**k for k from 10
down to 1 and then the upper half of a ladder of vdd / 32 steps, at which
every width and load of the table gives a peak and a width, because at a
height of zero no pulse exists (N1). From the start the heights run to vdd, through the
flip height of every width and load (design review case 8.1). They are
placed from the measured local gain: the ladder's heights (vdd / 32 apart)
are run at every width and load, and each ladder interval is split into as
many equal parts as bring the interpolation error that the change of gain
about it implies, the interval times that change over eight, within the
criterion below, the worst over widths and loads.

Each refinement pass then tests, against the linear interpolation that an
STA tool reads, the midpoint of every interval of each axis at every grid
point of the other two and the centre of every cell. A midpoint is
accepted within four fifths of each playback limit: 12 mV of peak, and 4 %
or 1.6 ps of width where the width is resolved. An edge midpoint that
misses names its own axis's interval, and a centre that misses while none
of its edges does names its height interval. The intervals are split
worst first (by the error over its criterion), each while the table stays
within 6,400 points. The limit is a count, because each point is a
transient in every CI run, and it is needed: a shared tensor grid cannot
follow the flip height, which falls from the supply at short glitches to
the dc switching point at long ones and moves with the load (design review
R3 and N3), so an axis whose midpoints all meet the criterion would need
the width axis about a factor 1.05 apart over the knee. The passes stop
after four, or when nothing fits; a last pass checks the final axes, and
cells/grids.yaml records whether every midpoint met the criterion and the
worst midpoint errors. A table whose refinement stopped unmet stands on
signoff/pending with those figures, and its accuracy gate is the playback
below, at the points that architecture section 7.4 names.

The table below gives the propagation grids as ``make grids`` wrote them on
2026-12-25 (``prelay grids cells/ci.yaml --corner tt_025C_1v20`` and the
same on cells/library.yaml, on the tree of commit 54acb4e for the inverter
and of 62d3fe0 for the repeater). The heights that the repeater's gain
placed already exceed the point limit, so its grids were checked once and
not split.

========================  =====  ======  =======  =====  ======  ===================
Cell at tt_025C_1v20      Table  Widths  Heights  Loads  Points  Worst midpoint
========================  =====  ======  =======  =====  ======  ===================
prelay_inv_hvt_1          low    16      57       7      6,384   161.4 mV, 13.5 %
prelay_inv_hvt_1          high   14      57       8      6,384   124.6 mV, 14.8 %
prelay_rpt_hvt_7          low    14      87       11     13,398  699.6 mV, 570.8 %
prelay_rpt_hvt_7          high   13      80       12     12,480  688.9 mV, 44.6 %
========================  =====  ======  =======  =====  ======  ===================

Every table starts at 1.17 mV (vdd / 1024). The worst midpoint gives the
largest peak error and the largest width error (as a share of the
measured width, resolved widths only) over the last check's midpoints.

14.2 Playback
-------------

``make check-noise`` runs ``prelay check-propagation`` after the immunity
playback (prelay/noise/propagation_check.py). It reads the four tables of
each arc back from the merged Liberty, interpolates them linearly in their
three axes, and runs the transistor netlist in a second deck,
decks/propagation_check.sp.j2, which takes the peak itself with
``meas tran extreme max v(Y)`` for an output resting low and ``min`` for one
resting high, from the output's level at the glitch start, and the width
between the crossings of half that peak about it. It shares no measuring
code with the table. The points are a grid point (the lower
corner of the middle cell), the middle of the interval above it in each
axis, the middle of the last interval of each axis, every height at the
first width and least load, where a short glitch kicks the output beyond
its rail the most (design review N1), and the flip height at the grid
point's width and load (design review case 8.1), which the immunity
bisection of section 13 finds afresh in the glitch deck. The widths, loads
and heights are converted with the Liberty file's own ``time_unit``,
``capacitive_load_unit`` and ``voltage_unit``, not with the kit header
that wrote the file. The deck also gives the kick, the output's move beyond
its quiet rail away from the other one, which the report lists beside the
error. A height
passes within 15 mV and a width within 5 % or 2 ps; an unresolved width is
reported and not held to the limit. At each point the same deck also runs
the two grid heights about it at the point's width and load, and their
difference over the height step is the gain that the report gives beside
the error, with the input-height error, the error over the gain; neither
gates.

A table that misses is left out of the merged library by a row
``noise:propagation:CELL/CORNER/GROUP`` of signoff/pending (for make
library, ``full_library:propagation:...``) with its measured error and gain;
``prelay merge --pending`` drops the group, and the playback runs such a
table from its cell's own file, reports it, and fails once it passes.
The planted fault glitch_min_for_max (tests/faults/glitch_min_for_max.patch)
makes the table code take the lesser of the two signed deviations; its
build measures the CI corner again from the cached glitch decks, and the
playback deck, which does not use that code, must then fail.
