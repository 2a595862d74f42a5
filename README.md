# Prelay

Prelay characterises low-swing repeater, buffer and NAND2 cells built from
sky130_fd_pr devices and writes Liberty that OpenSTA and Yosys read. Every
number in a written library comes from the project's own ngspice runs
against the combined sky130 device models. Own cells are described in a YAML
cell list (flavour, unit inverter, stage sizing), written as SPICE
subcircuits under build/netlist/ and characterised into the prelay library
(std, lvt and hvt flavours at 1.8 V, 1.5 V, 1.2 V and the kit's slow and fast
corners) and the prelay_hv library (thick-oxide devices at 3.3 V, 2.5 V and
1.8 V).
The calibration set (sky130_fd_sc_hd inv_1, clkinv_4, buf_8, nand2_2 and the
three-state ebufn_2) is characterised afresh from the kit's own SPICE
netlists and judged against the kit's tables, and a second time from the
C-only extraction of the kit's layouts that `signoff extract` writes
(cells/calibration_extracted.yaml, library calibration_extracted).

## 1 Use

The project needs Python 3.11 or newer with its venv module, GNU make, and
the tools of section 2 on PATH. On Debian these come from

    apt-get install make python3-venv

`signoff` is the machine's sign-off command (/usr/local/bin/signoff, a link
into /opt/signoff); it is installed with the machine and not from a
package registry. On a fresh machine two commands set up and run the
project.

    make lib     # set-up, the kit cells' extraction, then the libraries of the cell lists
    make test    # set-up, libraries, pytest, signoff run on every configuration, own checks, reports

`make lib` took 1,550 s on two cores (the run of 3a39680), as
doc/budget.rst records; `make test` runs it first and took 41.2 minutes on
two cores in all (the same run). To try one cell
first, copy cells/ci.yaml, keep one cell and the corners of its library,
and name the copy alone:

    make lib CELLS=one.yaml

A cell or corner that cells/grids.yaml does not hold needs `make grids
CELLS=one.yaml` first. That refines its grids outside CI and rewrites the
committed cells/grids.yaml, so a trial is best run on a copy of the
project.

`make lib` runs `signoff extract signoff/calibration_extracted.toml`
(build/extracted/CELL.spice), then writes one Liberty file per cell and
corner under build/lib/LIBRARY/CORNER/ and merges them into
build/lib/LIBRARY__CORNER.lib (calibration from the kit cells at
tt_025C_1v80, ss_100C_1v60 and ff_n40C_1v95, calibration_extracted from
their extractions at tt_025C_1v80, prelay and prelay_hv from the own cells
of cells/ci.yaml, at the corners that the list gives each library). A cell
list with `netlist: extracted` takes build/extracted/CELL.spice, whose
subcircuit must have the kit's ports, and fails where it is missing; its
`grids` key names its own grid file (cells/grids_extracted.yaml). The merged calibration
library of each of its three corners is committed under liberty/, with the
extracted one at tt_025C_1v80, because
those corners are the only evidence for the method at the kit's slow and
fast corners; of prelay and prelay_hv only the library at the reference
corner is committed (prelay at tt_025C_1v80, prelay_hv at tt_025C_3v30),
and the other corners are built in CI. signoff's rebuilt check compares
each committed library with the one CI builds. Each energy table is also run on
past its window at its point of least magnitude, and a table whose energy
after the window misses its bound is left out of the library and must
stand on signoff/pending (doc/method.rst, section 4).
The same run sweeps the dc transfer curve of each flavour's unit inverter
and unit NAND2 at every library corner and writes the noise margins of the
paper's Definition 1 to build/noise/margins.json; each own library carries
them as `input_voltage` and `output_voltage` groups that its pins name
(doc/method.rst, section 10).
A cell list's `immunity` key names the cells that get noise immunity tables
at a corner (in cells/ci.yaml prelay_inv_hvt_1 and prelay_rpt_hvt_7 at
tt_025C_1v20): `make lib` bisects their flip heights on the axes that
`make grids` wrote into cells/grids.yaml and writes `noise_immunity_high`
and `noise_immunity_low` into each timing group, and `make check-noise`
plays them back (doc/method.rst, section 13). A list's `propagation` key
names the cells that get propagated noise tables (prelay_inv_hvt_1 at
tt_025C_1v20 in cells/ci.yaml): `make lib` runs their glitches at every
width, height and load of their grids and writes
`propagated_noise_height_high` and `_low` and `propagated_noise_width_high`
and `_low`, and `make check-noise` plays them back with a deck that
measures the peak with ngspice `meas ... MAX` or `MIN` itself (15 mV, and
5 % or 2 ps for widths; doc/method.rst, section 14). A table on
signoff/pending as `noise:immunity:CELL/CORNER/GROUP` or
`noise:propagation:CELL/CORNER/GROUP` is left out of the merged library.
Other cell lists are given as `make lib CELLS="a.yaml b.yaml"`, and `JOBS=N`
sets the number of parallel ngspice runs (by default one for each CPU that
the process may run on, which a `taskset` mask narrows). The
lists run together in one `prelay lib`, in ngspice sessions that each load
the device models once for one cell, deck template and process and loop
over every corner of that process (doc/method.rst, section 1).

While ngspice runs, `prelay lib`, `prelay grids` and the checks print the
sessions (decks) and points done of the total with the elapsed time: one
updating line on a terminal, a line every 5 s in a log. An error names the
deck, the part with its corner, the point and the measure. SIGINT or
SIGTERM kills the running ngspice processes before prelay exits (status
130 or 143); every session finished before it stays in build/cache, and the
same command run again takes those sessions from the cache and simulates
only the rest. A run stopped before its first session ends keeps nothing
in the cache. Two runs cannot share a build folder, because their workers would
write into the same run folders: a second `prelay` on a build folder in use
stops with an error, and runs side by side each take their own `--build`.

cells/library.yaml is the full own library that a user ships: in each 1.8 V
flavour (std, lvt, hvt) an inverter of unit and of four times unit size, a
repeater of each sizing rule, two buffer sizes and two NAND2 sizes, and in
the hv flavour an inverter, a repeater, two buffer sizes and two NAND2
sizes, each at every corner of its library. It is built outside CI by

    make library

which refines every grid whose record of netlist and method is missing or
differs (and rewrites cells/grids.yaml), characterises the list into
build/library/lib/LIBRARY/CORNER/, merges build/library/LIBRARY__CORNER.lib,
runs `signoff run` on signoff/library.toml and signoff/library_hv.toml,
maps the gcd design of the installed flow onto
build/library/prelay__tt_025C_1v80.lib with the kit's flip-flops and times
it in OpenSTA (build/library/gcd/), and writes reports/library.md. A cell
that misses at a corner is left out of that corner's merged file by its row
in signoff/pending (`library:liberty:CELL/CORNER/present`, or
`library_hv:...` for prelay_hv), so that the sign-off's verdict is OPEN
rather than PASS while such a row stands. The files land in
build/library/: the merged libraries LIBRARY__CORNER.lib (the ones a user
ships), one file per cell under lib/LIBRARY/CORNER/, and the mapped and
timed gcd design under gcd/; the sign-off logs are in
build/signoff/library and build/signoff/library_hv.

On eight cores, with every grid record current, `make library` on 587fec8
(2026-12-24) took 977 s: 35 s of set-up, 893 s characterising 138 cell
corners (53,883 points), 11 s of merges, 30 s for the two sign-offs and 7 s
for the gcd design and the report (1,030 s on 5f17cc5). Refining grids whose records differ adds
to that; doc/budget.rst, section 4, gives the run.

## 2 Needed tools

The tools below must be on PATH; `.ci/run` stops with a message when one of
the first four is missing (magic serves only make extract, which CI does
not run). ngspice runs under coreutils' `stdbuf`, which `.ci/run` also
looks for. `PDK_ROOT` must point at the folder holding sky130A.

| Tool    | Used for                                              |
|---------|-------------------------------------------------------|
| ngspice | every simulation (ngspice 45)                         |
| signoff | the sign-off of every configuration in signoff/       |
| sta     | OpenSTA, run by signoff to read every Liberty file, and by make check-paths to time repeated lines and gate-loaded paths |
| yosys   | run by signoff to read every Liberty file             |
| magic   | make extract only (outside CI): C-only extraction of kit cells |

`signoff run` of signoff/calibration.toml, signoff/calibration_extracted.toml,
signoff/prelay.toml and signoff/prelay_hv.toml is the sign-off. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure
stands on signoff/pending, which lists every unmet figure and every part of
the plan not built yet. The two calibration configurations end in SIGNOFF
OPEN: signoff re-simulates the data and enable tables of ebufn_2 with a
load equal to the index, where the index also holds Z's written
capacitance, and those items stand on signoff/pending as `tool:` rows
(doc/method.rst, section 5).

## 3 Python packages

`make setup` (called by both commands) makes a virtual environment in .venv
and installs numpy, scipy, pandas, liberty-parser, jinja2, matplotlib, pytest,
pytest-xdist (so that `make pytest` runs on every worker) and pyyaml at the
versions in requirements.txt, then the prelay package
itself. All named packages are served by PyPI.

## 4 Other targets

| Target      | Does                                                             |
|-------------|------------------------------------------------------------------|
| make grids  | refines the grids of a cell list whose record of netlist and method is missing or differs into cells/grids.yaml, and the immunity and propagation grids of the cells that its `immunity` and `propagation` keys name (not in CI) |
| make library | the full own library of cells/library.yaml, signed off, with the gcd design and reports/library.md, and the propagation tables of its `propagation` key played back into reports/noise_library.md (not in CI) |
| make netlists | writes the subcircuits of the own cells into build/netlist |
| make extracted | signoff extract signoff/calibration_extracted.toml: the kit cells' C-only extraction into build/extracted, which make lib characterises |
| make report | writes reports/calibration.md and reports/errors.md from the last calibration sign-off (plots in build/reports), reports/cells.md from the last prelay and prelay_hv sign-offs, reports/noise_margins.md from the margins of the last make lib and its check, reports/noise.md from the immunity and propagation playbacks of make check-noise, reports/noise_kit.md from sweeps and glitch runs of the kit cells against the kit's CCS noise libraries, reports/timed_paths.md from the figures of make check-paths, reports/energy.md from the figures of make energy, reports/crosstalk.md from make check-xtalk, and reports/wire_model.md (make wire-model) |
| make margins | the noise margins of cells/ci.yaml alone, into build/noise/margins.json |
| make wire-model | the paper's line model (Eq. 1 and Lemma 2) and an RLC ladder in ngspice for each wire file under wires/, into reports/wire_model.md (doc/wire.rst) |
| make check-wire | the wire file, unit reader and line model tests alone |
| make check-xtalk | victim peaks on coupled paper lines at every receiver against its noise margin, with the flags, into build/check/crosstalk.md (which make report copies to reports/crosstalk.md), and the released victim against the charge-sharing figure (5 %) (doc/wire.rst, section 4) |
| make check-paths | repeated lines on the paper's wire and on met3, timed in OpenSTA from the merged Liberty, written SPEF and SDF, against ngspice runs of the same lines (10 %, SDF within 1 ps), into build/check/paths.json (doc/wire.rst, section 5), and the gate-loaded paths of sta/gate_paths.yaml (three-state chains and fanouts, NAND2 fanouts, chains of four NAND2 and inv_1 at nominal and reduced supplies, and fanouts of 16 and 48 from port in with open or loaded receivers, and fanouts of two to 16 from fast port edges, no wire) the same way without SPEF, within the bound of doc/method.rst section 4 (20 %), and the rows of kit cells a second time on the kit's shipped Liberty of the corner as a reference, into build/check/gate_paths.json |
| make energy | energy per transition of repeated lines of 1, 2, 5 and 10 mm, the std repeater on the paper's wire and on met3 and the hv repeater on the paper's wire, at each supply of the tt corners of each library, from one ngspice session per library, with the hand check of half C*vdd^2 at 1 mm (the simulation 0 to 25 % above it), into build/check/energy.json (doc/method.rst, section 12) |
| make check-noise | sweeps every unit stage again (0.25 mV, reltol 1e-5), measures its levels with ngspice `meas` and compares the margins formed from them with the ones the crosstalk flags read (5 mV), then plays back the immunity tables of the merged libraries against fresh glitch runs (15 mV) and the propagation tables against a deck that measures peak and width itself (make check-propagation: 15 mV, 5 % or 2 ps) |
| make check-binding | compares the device models of every built CI netlist with a table typed in the test |
| make check-map | maps tests/cases/small.v with Yosys onto every build/lib/*.lib and fails on a cell not in the library, a warning or an error |
| make check-disable | plays every table of an arc into a three-state output (disable, data and enable delay and transition) of the calibration libraries (plain at each corner, extracted at tt_025C_1v80) back against direct ngspice runs with the deck's load less the output's written capacitance (5 % or 2 ps) |
| make check-power | plays the rise_power and fall_power tables of every built library back against direct ammeter runs (5 % or 2 fJ), and lists the energy that each table's window leaves out (build/check/tails.csv), which `make lib` bounds |
| make bench  | times inv_1 through prelay against bare ngspice on the same decks |
| make extract | extracts inv_1 and nand2_2 from the kit's layout with magic/extract_c.tcl, C only, into build/extract (not in CI) |
| make parasitics | make extract, then characterises those cells plain and extracted on the kit's index points at tt_025C_1v80 and ss_100C_1v60 and writes reports/parasitics.json, which make report puts into reports/calibration.md (not in CI) |
| make pytest | the netlists, then the tests alone                               |
| make signoff | signoff run on every configuration                              |

The method (thresholds, input ramp, energy window and capacitance definitions) is in
doc/method.rst, the wire files and line model in doc/wire.rst, the measured run times in doc/budget.rst and the findings of
the design review with their covering tests in doc/design_review.rst.
