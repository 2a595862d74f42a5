.. ------------------------------------------------------------------
.. wire.rst  wire files, line model and ladder
.. ------------------------------------------------------------------

==========================
Wire files and line model
==========================

1 Wire files
============

A wire file (wires/*.yaml) gives the per-length values of one line, each as
a string with its unit and the source it was read from. prelay/wire.py reads
them into SI units per mm. The two files on this machine are listed below.

=================  ===========  ===========================================================
File               Key          Value and source
=================  ===========  ===========================================================
wires/paper.yaml   r            1.59 ohm/mm, the paper's section 4
                   l            0.32 nH/mm, the paper's section 4 (printed "ΩH/mm")
                   c            0.16 pF/mm, the paper's section 4
                   c_coupling   624 fF/mm, the paper's section 3 (printed 0.624 pF/mm)
                   c_self       1.56 pF/mm, the paper's section 3
wires/             r            0.1567 ohm/um, platforms/sky130hd/setRC.tcl of the
sky130_met3.yaml                OpenROAD flow scripts (met3, 1.567e-04 kohm/um)
                   c            0.214962 fF/um, the same file (2.14962E-04 pF/um)
=================  ===========  ===========================================================

The paper prints the inductance unit as "ΩH/mm". It is read as nH/mm,
because 0.32 nH/mm is the usual order for a wide on-chip line, and
paper.yaml states the reading in its ``inductance_reading`` key, which a
file with an inductance must have. reports/wire_model.md repeats it. The
coupling value is kept in fF on purpose, so that the file mixes prefixes
and a prefix slip changes a result.

A value is a number, an optional prefix (f, p, n, u, m or k), a unit (F, H
or ohm) and a length (per mm or per um). The reader refuses the cases below
with an error that names the file and the key.

* A bare number, or a unit other than F, H and ohm.
* A prefix outside the six (624 aF/mm, 1 MF/mm).
* A length other than mm and um.
* A unit of the wrong kind for its key (c given in H).
* A value that is zero or negative.
* A missing required key (r, c, and the source of each value), or an
  unknown key.

2 Line model
============

Eq. 1 of the paper gives the line of length d as a second-order transfer
function. With the coefficients that Lemma 2 defines, a = d^2 R C and
b = d^2 L C for per-length R, L and C,

    H(s) = 1 / (b s^2 + a s + 1)

On the imaginary axis, s = j w,

    |H(j w)|^2 = 1 / ((1 - b w^2)^2 + a^2 w^2)

Lemma 2 takes the delay tau_oci as the period at which |H| falls to beta,
w = 2 pi / tau_oci. Setting |H|^2 = beta^2 and x = w^2 gives

    (1 - b x)^2 + a^2 x = 1 / beta^2

    b^2 x^2 + (a^2 - 2 b) x + 1 - 1/beta^2 = 0

For 0 < beta < 1 the constant term is negative, so the product of the two
roots is negative and exactly one root is positive:

    x = ((2 b - a^2) + sqrt((a^2 - 2 b)^2 + 4 b^2 (1/beta^2 - 1))) / (2 b^2)

    tau_oci = 2 pi / sqrt(x)

With b = 0 the equation is linear, a^2 x = 1/beta^2 - 1, and

    tau_oci = 2 pi a / sqrt(1/beta^2 - 1)

For a line with little inductance the closed form subtracts two nearly
equal numbers (2 b - a^2 against the root), and as b goes to zero it
loses every digit. Where a^2 > 2 b the code therefore takes the same root
as 2 (1/beta^2 - 1) / ((a^2 - 2 b) + sqrt(...)), which follows from the
product of the roots, tends to the b = 0 limit, and agrees with the closed
form to 1e-9 where both hold their digits (tests/test_wire.py).

Lemma 2 then accepts a specified delay when |H(j 2 pi / tau_specified)| >=
beta. The project takes beta = 0.8, as the paper's section 4 does. A beta
outside (0, 1) and a length that is not positive are errors.

The paper's Eq. 2 cannot be used as printed. Its two candidate terms,
(-b^2 - 2 a^2 gamma) / (2 pi^2) and (-b^2 - 2 a^2) / (2 pi), are negative
for every positive a and b, so the square root of their maximum is not
real and no delay follows. The terms also mix dimensions: with a in s and
b in s^2, gamma = sqrt((b^2 - 2 a)^2 - 4 a^2 (1 - 1/beta)) adds s^4 to s,
and the two terms carry 2 pi^2 and 2 pi in their denominators. The printed
1 - 1/beta in place of 1 - 1/beta^2 also disagrees with |H| = beta. The
derivation above starts from Eq. 1 and the definition of tau_oci in
Lemma 2 instead.

With the paper's line at d = 1 mm, a = 0.2544 ps and b = 5.12e-23 s^2,
x = 4.392e22 rad^2/s^2 and tau_oci = 29.98 ps, which tests/test_wire.py
checks against that hand calculation.

3 Ladder comparison
===================

decks/ladder.sp.j2 is one ngspice session holding a distributed RLC line
for each length (0.5, 1, 2, 5 and 10 mm) of 50 sections a mm, each section
a series R and L and a shunt C at its far end, the last one open. One ideal
step of 0.1 ps rise drives every line through its own source resistance.
Each point of the session sets the section values and the source
resistance of one case and measures each far end's first 50 % crossing
from the step's own 50 % crossing. The cases are a source resistance of 0
(which ngspice holds at 1e-12 ohm) and that of one own repeater, each with
the paper's inductance and with l = 0. The met3 file has no inductance, so
its line runs with l = 0 alone.

The repeater's output resistance is read from its committed Liberty tables
(liberty/prelay__tt_025C_1v80.lib, prelay_rpt_std_7 by default): the mean
of the cell_rise and cell_fall slopes over the last load interval at the
least slew, divided by ln 2, the 50 % delay of an RC step.

reports/wire_model.md tabulates, per wire, length and case, tau_oci, the
ladder's delay, the Elmore figure (the far end's first moment with the
inductance left out, Rs C d + R C d^2 / 2) and the two ratios, and names
the rows whose ratios lie farthest from 1. The comparison is reported and
never gated, because the paper's Fig. 7 is compared in trend, not
recomputed. Two ladder figures are checked against hand figures
(tests/test_ladder.py): with no source resistance and l = 0 the 10 mm line
must give the distributed RC delay 0.38 R C d^2 (9.67 ps) within 5 %, and
with the paper's inductance its far end must first cross 50 % within 5 % of
the time of flight d sqrt(L C) (71.6 ps). The 0.1 ps rise of the step is
not small against the shortest RC lines (0.024 ps at 0.5 mm), whose
figures it lengthens.

The planted fault tests/faults/coupling_ff_as_pf.patch makes the reader
take f as 1e-12. Its build remakes the wire report under build/wire, and
``make check-wire`` must fail on it, because tests/test_wire.py compares the
parsed coupling with 6.24e-13 F/mm typed as a constant.

4 Crosstalk
===========

decks/crosstalk.sp.j2 places a victim line and an aggressor line side by
side as coupled ladders of 50 sections each, whatever their length. Each
section holds the wire file's r and l on either line, c_self from each far
node to ground and c_coupling between the two far nodes. The victim is held
at a rail by an own repeater, whose input sits at the level that puts its
output there, and is received by another repeater. The aggressor's own
repeater takes a 100 ps input ramp and swings its line rail to rail toward
the victim's other rail, into a receiver of its own. One session per case
loops over the lengths 1, 2, 5 and 10 mm (the section values follow the
length) and the victim states, held low and held high. Each point runs for
the aggressor driver's settling window into the whole line's capacitance
(cells/grids.yaml), and measures the victim at the receiver input: its
level at the ramp start, which must lie within 1 % of vdd of its rail, and
its extreme toward the other rail, and the aggressor's far end at the window
end, which must lie within 5 % of its new rail. The peak is the victim's
largest move toward the opposite rail.

prelay/crosstalk.py compares each peak with the receiver's margin as
``noise.margin`` returns it from build/noise/margins.json: NM_L of the
receiver flavour's unit inverter at the victim's corner for a victim held
low, NM_H for one held high. A receiver whose peak exceeds its margin is
flagged. The cases are given below.

===================================  ==============  ==============  ===============  ==============
Case                                 Victim driver   Receiver        Aggressor        Corners
===================================  ==============  ==============  ===============  ==============
paper line at 1.8 V                  rpt_std_7       rpt_std_7       rpt_std_7        tt_025C_1v80
1.8 V aggressor, 1.2 V hvt victim    rpt_hvt_7       rpt_hvt_7       rpt_std_7 at     tt_025C_1v20,
                                                                     1.8 V            tt_025C_1v80
the same, victim released            none            rpt_hvt_7       rpt_std_7 at     tt_025C_1v20,
                                                                     1.8 V            tt_025C_1v80
ff_n40C_1v95, lvt receivers          rpt_lvt_8       rpt_lvt_8       rpt_std_7        ff_n40C_1v95
===================================  ==============  ==============  ===============  ==============

A released victim has no driver. Its near end is held at its rail only
through 1 Gohm, whose time constant is milliseconds against runs of at most
a few hundred nanoseconds, and its peak is the charge-sharing figure
c_coupling / (c_coupling + c_self) of the aggressor swing. The plan's flag
for the 1.2 V case rests on that figure (0.514 V against the hvt NM_L at
1.2 V), so the case is run held and released. reports/crosstalk.md, which
``make check-xtalk`` writes, lists every row and sets each case against
what the plan expects of it, with the figures of a case that differs.

The released victim is also the check of the crosstalk flags (architecture
table 10.2). At 1 mm and 1.8 V, victim held low, the simulated peak must lie
within 5 % of 0.624 / (0.624 + 1.56) = 0.2857 of the aggressor swing. The
two capacitances are typed in prelay/crosstalk.py and in the test from the
paper's section 3, not read from the wire file, so that a slip of the unit
reader fails the check in either direction: under coupling_ff_as_pf the
released victim peaks at nearly the whole swing. signoff/prelay.toml lists
that fault a second time with ``make check-xtalk XTALK_OPTIONS=--released-only``
as its command, and the nm_swap_hvt fault a second time with the hvt flag
test of tests/test_crosstalk.py, which takes its margins from the code that
assigns them, so that a swap reverses both of its flags.

5 Timed paths
=============

A repeated line is a driver, n equal wire segments with a repeater after
each, and a receiver that loads the last repeater. All of them are one
cell, so that a path holds n + 1 cell arcs and n wire segments, and the
path runs from the driver's input (port ``in``) to the receiver's input
(port ``out``). ``make check-paths`` (prelay/path.py) times the lines below
at each corner given, from the merged libraries that ``make lib`` writes.

========================  ==============================  ==========================  ==============================
Wire                      Segments                        Cells                       Corners
========================  ==============================  ==========================  ==============================
wires/paper.yaml          3 of 5/3 mm (2.65 ohm, 267 fF)  prelay_rpt_std_7, _lvt_8,   prelay tt_025C_1v80,
                                                          _hvt_7                      tt_025C_1v20
wires/sky130_met3.yaml    5 of 1 mm (156.7 ohm, 215 fF)   prelay_rpt_std_7, _lvt_8,   prelay tt_025C_1v80,
                                                          _hvt_7                      tt_025C_1v20
wires/paper.yaml          3 of 5/3 mm                     prelay_rpt_hv_7             prelay_hv tt_025C_3v30,
                                                                                      tt_025C_1v80
========================  ==============================  ==========================  ==============================

Each segment is a chain of ten pi sections, each with half of its
capacitance at either end. Two writers take the sections from the wire
file. The SPEF writer gives IEEE 1481 text with capacitance in fF and
resistance in ohm, one ``*D_NET`` a segment with its ``*CONN``, ``*CAP``
and ``*RES``, and a ``*NAME_MAP``. The port nets carry no wire and have no
``*D_NET``, so OpenSTA takes their pin capacitances alone. The SPICE
writer gives element lines in SI units for the transistor-level deck. Both
start from the wire file, never one from the other's text, so that a unit
slip in either shows as a path error. Before anything runs, the path
writer refuses a line whose segment and next input exceed the cell's
``max_capacitance`` in the merged library, naming the cell and the
segment.

OpenSTA runs sta/time_path.tcl in the line's folder under build/paths/. It
reads the merged Liberty of the corner, the line's Verilog and its SPEF,
sets an input transition of 100 ps at ``in``, reports the path for a
rising and a falling input with ``report_checks``, lists load and
transition violators with ``report_check_types -max_capacitance -max_slew
-violators`` (OpenSTA 3.1.0 names the transition limit ``-max_slew``), and
writes SDF. The same script then reads the Verilog and links the design
again, which drops the SPEF (a relinked paper line reports 0.65 ns
without it against 1.58 ns), reads the SDF, and reports both paths again.
``report_annotated_delay -cell -net`` must show every cell arc of the line
and every net arc annotated from the SDF. Each report follows a marker
line. The reader fails on a missing
section, on a line that the report format does not give, on any line
naming a warning or an error, on a violator, on a path through other
instances than the line's, and on an output edge that the cells' functions
do not give.

The transistor-level deck (decks/path.sp.j2) instances the cells' netlists
from build/netlist/ with the SPICE sections between them, one session a
line and corner, and runs a rising and a falling input ramp of the same
transition at the library's slew thresholds (a linear ramp of 100 / 0.6
ps). The delay is taken between the 50 % crossings of ``in`` and ``out``.
The run lasts the settling time of the committed grids for each stage at
its load, and the output must end within 1 % of the rail that its edge
leads to.

A path and edge passes when its STA delay lies within 10 % of the
transistor-level delay (the specification's limit for whole timed paths)
and its SDF-annotated delay within 1 ps of the SPEF one. A path that misses
fails ``make check-paths`` after every line has been run and the figures
written to build/check/paths.json, from which ``make report`` writes
reports/timed_paths.md with each delay split into the cells' part (the
increments at cell outputs) and the wires' part (the increments at cell
inputs).

In the development run of 2026-12-24 (``prelay check-paths`` on the
libraries of ``make lib`` of the same tree, eight cores) all 28 paths and
edges agreed within 4.5 %. OpenSTA was faster than ngspice on every one,
by 0.8 % to 3.2 % at the nominal supply of each library and by 2.3 % to
4.5 % at its lowest (prelay tt_025C_1v20, prelay_hv tt_025C_1v80), and the
SDF paths equalled the SPEF ones to the report's 0.1 ps. The run took
131 CPU-s, almost all of it in the 14 ngspice sessions.

The wires' part of a met3 line is about 0.085 ns, 2 % to 5 % of the path,
so a resistance slip in the SPEF writer could stay inside the 10 % gate.
The SPEF writer's totals are therefore compared with the wire file's
per-length values times the length to 0.1 % in tests/test_path.py, beside a
hand check of the SPICE sections: a 1 mm met3 segment driven by an ideal
step into 100 fF gives 24.07 ps in ngspice against 0.38 R C + 0.69 R
C_load = 23.61 ps. A capacitance slip reaches OpenSTA's limits at once:
the spef_ff_as_pf fault of signoff/prelay.toml writes the header as 1 PF
over values in fF, and ``make check-paths`` then fails on 287 ns
transitions at the repeater inputs.
