# ------------------------------------------------------------------
# spice.py  ngspice runs, raw-output cache and run pool
# ------------------------------------------------------------------
import concurrent.futures
import fcntl
import hashlib
import os
import queue
import re
import shutil
import signal
import subprocess
import threading
import time
from dataclasses import dataclass, field
from pathlib import Path

from prelay import decks, measure


class RunError(Exception):
    pass


class Stopped(Exception):
    """The run was stopped by a signal; the cache keeps every finished deck."""

    def __init__(self, number):
        super().__init__(f"stopped by {signal.Signals(number).name}")
        self.number = number


@dataclass
class Deck:
    """One ngspice session: its text, a label for each point, the names each
    point prints, and the corner each point must run at."""
    name: str
    text: str
    points: list
    measures: tuple
    corners: list = field(default_factory=list)


@dataclass
class Output:
    deck: Deck
    text: str
    cached: bool
    values: list


@dataclass
class PartOutput:
    part: decks.Part
    cached: bool
    values: list


@dataclass
class Session:
    """A session deck and, for each of its points, the part and the point
    of that part it runs."""
    deck: Deck
    places: list


# ---- cache key ------------------------------------------------------

INCLUDE = re.compile(r'^[ \t]*\.(include|inc|lib)[ \t]+("[^"\n]+"|\S+)([ \t]+\S+)?', re.I | re.M)
_digests = {}
_version = None


def _file_digest(path):
    stat = path.stat()
    key = (str(path), stat.st_mtime_ns, stat.st_size)
    if key not in _digests:
        _digests[key] = hashlib.sha256(path.read_bytes()).hexdigest()
    return _digests[key]


def included_files(text, base=Path("."), seen=None):
    """Every file a deck pulls in, followed through nested includes."""
    seen = set() if seen is None else seen
    for match in INCLUDE.finditer(text):
        keyword, target, section = match.groups()
        if keyword.lower() == "lib" and section is None:
            continue
        path = Path(os.path.expandvars(target.strip('"')))
        if not path.is_absolute():
            path = base / path
        path = path.resolve()
        if path in seen:
            continue
        if not path.is_file():
            raise RunError(f"included file {path} does not exist")
        seen.add(path)
        included_files(path.read_text(errors="replace"), path.parent, seen)
    return sorted(seen)


def ngspice_version():
    global _version
    if _version is None:
        try:
            done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
        except FileNotFoundError as error:
            raise RunError("ngspice is not on PATH") from error
        _version = done.stdout + done.stderr
    return _version


# ---- model sections -------------------------------------------------

# ngspice expands the includes of every section of a .lib file, not only of
# the one named: the kit's combined library holds 19 sections, each pulling
# in the 2 MB continuous/models_fet.spice, and loads in 3.7 s where a file
# of its one section loads in 0.18 s. A deck's .lib of a library of several
# sections is therefore run against a copy of the section named, written
# under the build.
SECTION_START = re.compile(r"^[ \t]*\.lib[ \t]+(\S+)[ \t]*$", re.I)
SECTION_END = re.compile(r"^[ \t]*\.endl\b[ \t]*(\S*)[ \t]*$", re.I)
_sections = {}


def library_sections(path):
    """{section name: its lines} of a model library, read once a version of
    the file. A section opened inside another or never closed fails."""
    path = Path(path)
    try:
        stat = path.stat()
        key = (str(path), stat.st_mtime_ns, stat.st_size)
        if key in _sections:
            return _sections[key]
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise RunError(f"model library {path} cannot be read: {error}") from None
    found, name, lines = {}, None, []
    for number, line in enumerate(text.splitlines(), 1):
        start, end = SECTION_START.match(line), SECTION_END.match(line)
        if start:
            if name is not None:
                raise RunError(f"{path}:{number}: section {start.group(1)} opens inside "
                               f"section {name}")
            name, lines = start.group(1), []
        elif end:
            if name is None or end.group(1).lower() not in ("", name.lower()):
                raise RunError(f"{path}:{number}: .endl {end.group(1)} closes no open section")
            if name.lower() in (other.lower() for other in found):
                raise RunError(f"{path}: section {name} is given twice")
            found[name], name = lines, None
        elif name is not None:
            lines.append(line)
    if name is not None:
        raise RunError(f"{path}: section {name} has no .endl")
    _sections[key] = found
    return found


def section_text(path, section):
    """One section of a model library as a library of its own: its lines as
    they stand, with each relative include made absolute against the
    library's folder."""
    path = Path(path).absolute()
    sections = library_sections(path)
    chosen = [name for name in sections if name.lower() == section.lower()]
    if not chosen:
        raise RunError(f"model library {path} has no section {section}")
    name = chosen[0]

    def absolute(match):
        target = match.group(2)
        bare = target.strip('"')
        if Path(os.path.expandvars(bare)).is_absolute():
            return match.group(0)
        resolved = str(path.parent / bare)
        quoted = f'"{resolved}"' if target.startswith('"') else resolved
        return match.group(0).replace(target, quoted, 1)

    body = [INCLUDE.sub(absolute, line) for line in sections[name]]
    return "\n".join([f"* Written by prelay/spice.py: section {name} of {path}", "",
                       f".lib {name}", *body, f".endl {name}", ""])


def one_section_deck(text, folder):
    """The deck as run: each .lib FILE SECTION whose file holds more than
    one section names instead a copy of that section, written once into
    folder (build/models), which the cache key then reads by its bytes."""
    folder = Path(folder).resolve()

    def replace(match):
        keyword, target, section = match.groups()
        if keyword.lower() != "lib" or section is None:
            return match.group(0)
        path = Path(os.path.expandvars(target.strip('"')))
        if not path.is_absolute() or not path.is_file() or len(library_sections(path)) < 2:
            return match.group(0)
        section = section.strip()
        written = section_text(path, section)
        place = folder / hashlib.sha256(str(path).encode()).hexdigest()[:16]
        copy = place / f"{section.lower()}.lib.spice"
        if not copy.is_file() or copy.read_text() != written:
            place.mkdir(parents=True, exist_ok=True)
            staging = place / f".{copy.name}.{os.getpid()}.{threading.get_ident()}"
            staging.write_text(written)
            staging.replace(copy)
        return (f"* section {section} of {path}, run from the copy below\n"
                + match.group(0).replace(target, f'"{copy}"', 1))

    return INCLUDE.sub(replace, text)


ROOT_PLACEHOLDER = "{PROJECT_ROOT}"

# Written as .spiceinit into every run folder, where ngspice reads it before
# the deck. norefvalue drops the progress lines that ngspice prints on a
# CPU-time timer, which made two runs of one deck differ. The model checks
# stay on, because they change parameters: at ff, bin 40 of pfet_01v8 has
# its A2 of 1.1601 set to 1 and A1 to 0.
INIT = "set norefvalue\n"


def deck_key(text, base=Path("."), root=None):
    """SHA-256 of the deck, its included files and ngspice's version.

    The project's root enters as a fixed placeholder, in the text and in the
    names of included files, because a copy of the project and its build
    (a planted fault's) must find the build's entries; every included file
    still enters by its bytes."""
    root = str((Path(root) if root is not None else Path.cwd()).resolve()) + os.sep
    digest = hashlib.sha256()
    digest.update(text.replace(root, ROOT_PLACEHOLDER + os.sep).encode())
    for path in included_files(text, base):
        digest.update(str(path).replace(root, ROOT_PLACEHOLDER + os.sep, 1).encode())
        digest.update(_file_digest(path).encode())
    digest.update(ngspice_version().encode())
    digest.update(INIT.encode())
    return digest.hexdigest()


# ---- sessions ---------------------------------------------------------

def pieces(counts, workers, weights=None):
    """(group, piece, points) of the sessions that groups of points become,
    largest first. A group holding more points than the run's total over
    the workers is split into that many near-equal pieces or more, so that
    no one session becomes the critical path of the run. weights gives the
    runs of one point of a group (1 where not given), by which points are
    counted."""
    weights = weights or {}
    total = sum(count * weights.get(name, 1) for name, count in counts.items())
    found = []
    for name, count in counts.items():
        if count < 1:
            raise RunError(f"session {name} has no points")
        weight = weights.get(name, 1)
        number = min(count, max(1, -(-count * weight * workers // total)))
        size, extra = divmod(count, number)
        found += [(name, index, size + (index < extra)) for index in range(number)]
    return sorted(found, key=lambda piece: (-piece[2] * weights.get(piece[0], 1), piece[0],
                                            piece[1]))


def sessions(parts, workers):
    """Session decks of the parts: the parts of one template whose circuit
    values are equal share one ngspice session and its model load, split by
    point count (pieces) and submitted largest first."""
    groups = {}
    for index, part in enumerate(parts):
        if not part.points:
            raise RunError(f"{part.name}: no points")
        groups.setdefault(part.key(), []).append(index)

    named, places, repeats = {}, {}, {}
    for key, members in groups.items():
        first = parts[members[0]]
        name = f"{Path(first.template).name.split('.')[0]} {first.circuit['cell']} " \
               f"{first.circuit['process']}"
        repeats[name] = repeats.get(name, 0) + 1
        if repeats[name] > 1:
            name = f"{name} ({repeats[name]})"
        for index in members:
            part = parts[index]
            if part.measures != first.measures or sorted(part.columns) != sorted(first.columns):
                raise RunError(f"{part.name}: measures or lists differ from {first.name} "
                               "of the same session")
            for column, values in part.columns.items():
                if len(values) != len(part.points):
                    raise RunError(f"{part.name}: list {column} holds {len(values)} values "
                                   f"for {len(part.points)} points")
        named[name] = first
        places[name] = [(index, point) for index in members
                        for point in range(len(parts[index].points))]

    split = pieces({name: len(found) for name, found in places.items()}, workers,
                   {name: first.weight for name, first in named.items()})
    sizes = {}
    for name, index, size in split:
        sizes.setdefault(name, {})[index] = size
    built = {}
    for name, first in named.items():
        start = 0
        for index in range(len(sizes[name])):
            chosen = places[name][start:start + sizes[name][index]]
            start += len(chosen)
            title = name if len(sizes[name]) == 1 else \
                f"{name}, piece {index + 1} of {len(sizes[name])}"
            built[(name, index)] = _session(title, first, parts, chosen)
    return [built[(name, index)] for name, index, _ in split]


def _session(title, first, parts, places):
    """Session deck of the (part index, point) places, each point with the
    lists of its part and the supply and temperature of its corner."""
    columns = {"vdds": [], "temps": [], **{column: [] for column in first.columns}}
    points, corners = [], []
    for index, point in places:
        part = parts[index]
        columns["vdds"].append(decks.number(part.corner.vdd))
        columns["temps"].append(decks.number(part.corner.temp))
        for column in first.columns:
            columns[column].append(part.columns[column][point])
        points.append({"part": part.name, **part.points[point]})
        corners.append(part.corner)
    text = decks.session_text(first.template, f"{title}, {len(places)} points", first.circuit,
                              columns, first.measures)
    return Session(Deck(title, text, points, first.measures, corners), places)


# ---- progress and stopping --------------------------------------------

PROGRESS_SECONDS = 5       # least time between two progress lines in a log
TERMINAL_SECONDS = 0.5     # least time between two updates of a terminal line


class Progress:
    """Decks and points done of the total with the elapsed time: a line
    every PROGRESS_SECONDS in a log, or one updating line on a terminal.
    A point counts as done when the next one starts or its deck ends."""

    def __init__(self, decks, points, log, terminal=None, clock=time.monotonic, cells=None):
        self.decks, self.points = decks, points
        # Cell of each deck (None for a deck of no one cell), so that the line
        # also counts the cells whose decks are all done.
        self.cells = {}
        for name in cells or ():
            if name is not None:
                self.cells[name] = self.cells.get(name, 0) + 1
        self.cells_total = len(self.cells)
        self.log = log
        self.terminal = terminal
        self.clock = clock
        self.started = self.reported = clock()
        self.decks_done = self.points_done = 0
        self.counted = {}
        self.lock = threading.Lock()

    def line(self):
        cells = ""
        if self.cells_total:
            done = sum(1 for left in self.cells.values() if left == 0)
            cells = f"cells {done} of {self.cells_total}, "
        return (f"  {cells}decks {self.decks_done} of {self.decks}, points {self.points_done} "
                f"of {self.points}, {self.clock() - self.started:.0f} s")

    def _show(self, last):
        now = self.clock()
        if self.terminal is not None:
            if last or now - self.reported >= TERMINAL_SECONDS:
                self.reported = now
                self.terminal.write("\r" + self.line() + ("\n" if last else ""))
                self.terminal.flush()
        elif self.log and (last or now - self.reported >= PROGRESS_SECONDS):
            self.reported = now
            self.log(self.line())

    def point(self, deck):
        """A point of a running deck has finished."""
        with self.lock:
            counted = self.counted.get(id(deck), 0)
            if counted >= len(deck.points):
                return
            self.counted[id(deck)] = counted + 1
            self.points_done += 1
            self._show(False)

    def done(self, deck, cell=None):
        with self.lock:
            if cell is not None:
                if self.cells.get(cell, 0) < 1:
                    raise RunError(f"progress: a deck of {cell} done beyond its count")
                self.cells[cell] -= 1
            self.decks_done += 1
            self.points_done += len(deck.points) - self.counted.pop(id(deck), 0)
            if self.decks_done > self.decks:
                raise RunError(f"progress: {self.decks_done} decks done of {self.decks}")
            self._show(self.decks_done == self.decks)

    def close(self):
        """Ends an updating terminal line that a stop or an error cut short."""
        if self.terminal is not None and 0 < self.decks_done < self.decks:
            self.terminal.write("\n")
            self.terminal.flush()


_terminal = None


def progress_on_terminal(stream):
    """Engines made after this call keep their progress on one updating
    line of the stream (the command does so when its output is a terminal)."""
    global _terminal
    _terminal = stream


def stop_on_signals():
    """SIGTERM stops a run as SIGINT does: the pool kills its ngspice
    processes, keeps the cache and the command exits."""
    def handler(number, frame):
        raise Stopped(number)
    signal.signal(signal.SIGTERM, handler)
    signal.signal(signal.SIGINT, handler)


# ---- single run -----------------------------------------------------


_claimed = {}


def claim(runs):
    """Hold the run folders of a build for this process. Two runs on one
    build folder would write each other's decks into the same worker
    folders, and each ngspice could read the other's deck."""
    runs = Path(runs).resolve()
    if runs in _claimed:
        return
    runs.mkdir(parents=True, exist_ok=True)
    handle = open(runs / "lock", "w")
    try:
        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
    except BlockingIOError:
        handle.close()
        raise RunError(f"{runs} is in use by another prelay run; give each run its own "
                       "--build folder") from None
    _claimed[runs] = handle


def default_jobs():
    """One worker for each CPU that the process may run on, which a CPU
    mask (taskset) narrows where os.cpu_count() does not."""
    return len(os.sched_getaffinity(0))


class Engine:
    def __init__(self, build=Path("build"), jobs=None, log=None, terminal=None):
        self.build = Path(build)
        claim(self.build / "runs")
        self.log = log
        self.terminal = terminal if terminal is not None else (_terminal if log else None)
        self.cache = self.build / "cache"
        self.jobs = jobs or default_jobs()
        self.folders = queue.Queue()
        for index in range(self.jobs):
            self.folders.put(self.build / "runs" / f"w{index}")
        self.running = set()
        self.lock = threading.Lock()
        self.stopping = threading.Event()

    def _simulate(self, deck, folder, progress=None):
        """ngspice on one deck in its own session, so that a terminal's
        SIGINT reaches the pool, which kills it, and never ngspice alone.
        Its output is read as it comes, a point marker at a time."""
        env = dict(os.environ, OMP_NUM_THREADS="1")
        with self.lock:
            if self.stopping.is_set():
                raise RunError(f"{deck.name}: not started, the run is stopping")
            # ngspice buffers its standard output and not its warnings, so a
            # warning can land inside a printed table row; line buffering keeps
            # each line whole.
            try:
                process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", "deck.sp"],
                                           cwd=folder, env=env, stdout=subprocess.PIPE,
                                           stderr=subprocess.STDOUT, text=True,
                                           errors="replace", start_new_session=True)
            except FileNotFoundError as error:
                raise RunError(f"{deck.name}: cannot start ngspice: {error}") from None
            self.running.add(process)
        lines, started = [], 0
        try:
            for line in process.stdout:
                lines.append(line)
                if progress is not None and measure.POINT.match(line):
                    started += 1
                    if started > 1:
                        progress.point(deck)
            process.wait()
        finally:
            process.stdout.close()
            with self.lock:
                self.running.discard(process)
        if self.stopping.is_set():
            raise RunError(f"{deck.name}: killed, the run is stopping")
        return process.returncode, "".join(lines)

    def stop(self):
        """Starts no further deck and kills every ngspice process running."""
        with self.lock:
            self.stopping.set()
            for process in self.running:
                process.kill()

    def text(self, deck):
        """The deck as ngspice runs it and the cache keeps it."""
        return one_section_deck(deck.text, self.build / "models")

    def key(self, deck):
        return deck_key(self.text(deck))

    def run(self, deck, progress=None):
        if len(deck.corners) != len(deck.points):
            raise RunError(f"{deck.name}: {len(deck.corners)} corners given for "
                           f"{len(deck.points)} points")
        missing = [name for name in measure.GUARD if name not in deck.measures]
        if missing:
            raise RunError(f"{deck.name}: the deck does not print {', '.join(missing)}, "
                           "the temperature and supply of each point")
        ran = self.text(deck)
        key = deck_key(ran)
        entry = self.cache / key
        if (entry / "output").is_file():
            text = (entry / "output").read_text()
            return Output(deck, text, True, measured(text, deck))

        folder = self.folders.get()
        try:
            # ngspice looks for a relative include in its working folder
            # before the including file's folder, so nothing else stays there.
            if folder.is_dir():
                for item in folder.iterdir():
                    if item.is_dir():
                        shutil.rmtree(item)
                    else:
                        item.unlink()
            folder.mkdir(parents=True, exist_ok=True)
            (folder / ".spiceinit").write_text(INIT)
            (folder / "deck.sp").write_text(ran)
            returncode, stdout = self._simulate(deck, folder, progress)
        finally:
            self.folders.put(folder)

        if returncode != 0:
            raise RunError(f"{deck.name}: ngspice exited with {returncode}: "
                           f"{measure.first_error(stdout)}")
        values = measured(stdout, deck)

        # Stored only after every measure of every point was read.
        staging = self.cache / f".{key}.{os.getpid()}.{id(deck)}"
        staging.mkdir(parents=True, exist_ok=True)
        (staging / "output").write_text(stdout)
        (staging / "deck.sp").write_text(ran)
        (staging / ".spiceinit").write_text(INIT)
        try:
            staging.rename(entry)
        except OSError:
            for item in staging.iterdir():
                item.unlink()
            staging.rmdir()
        return Output(deck, stdout, False, values)

    def run_all(self, decks, cells=None):
        """Every deck through the pool, outputs in the order of the decks.
        cells names the cell of each deck (None for a deck of no one cell)
        for the progress line. The first failure or a stop kills the
        running ngspice processes and is raised as it is, naming its deck."""
        decks = list(decks)
        cells = list(cells) if cells is not None else [None] * len(decks)
        if len(cells) != len(decks):
            raise RunError(f"progress: {len(cells)} cells named for {len(decks)} decks")
        progress = Progress(len(decks), sum(len(deck.points) for deck in decks), self.log,
                            self.terminal, cells=cells)
        self.stopping.clear()
        with concurrent.futures.ThreadPoolExecutor(max_workers=self.jobs) as pool:
            futures = [pool.submit(self.run, deck, progress) for deck in decks]
            cell_of = {id(future): cell for future, cell in zip(futures, cells)}
            try:
                for future in concurrent.futures.as_completed(futures):
                    progress.done(future.result().deck, cell_of[id(future)])
                return [future.result() for future in futures]
            except BaseException:
                for future in futures:
                    future.cancel()
                self.stop()
                progress.close()
                raise

    def run_parts(self, parts):
        """Every part through its session, outputs in the order of the parts."""
        return self.run_parts_and_decks(parts, [])[0]

    def run_parts_and_decks(self, parts, decks):
        """Parts through their sessions and whole decks beside them in one
        pool, the decks after the sessions: the outputs of the parts in
        their order, and those of the decks in theirs."""
        built = sessions(parts, self.jobs)
        decks = list(decks)
        cells = [parts[session.places[0][0]].circuit.get("cell") for session in built]
        everything = self.run_all([session.deck for session in built] + decks,
                                  cells + [None] * len(decks))
        outputs, extra = everything[:len(built)], everything[len(built):]
        values = [[None] * len(part.points) for part in parts]
        cached = [True] * len(parts)
        for session, output in zip(built, outputs):
            for (index, point), found in zip(session.places, output.values):
                values[index][point] = found
                cached[index] = cached[index] and output.cached
        return ([PartOutput(part, hit, found) for part, hit, found in zip(parts, cached, values)],
                extra)


def measured(text, deck):
    """Measures of every point, each point at its corner."""
    values = measure.parse(text, deck)
    measure.guard(deck, values)
    return values
