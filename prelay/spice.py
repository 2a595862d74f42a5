# ------------------------------------------------------------------
# spice.py  ngspice runs, raw-output cache and run pool
# ------------------------------------------------------------------
import concurrent.futures
import hashlib
import os
import queue
import re
import signal
import subprocess
import threading
import time
from dataclasses import dataclass, field
from pathlib import Path

from prelay import measure


class RunError(Exception):
    pass


class Stopped(Exception):
    """The run was stopped by a signal; the cache keeps every finished deck."""

    def __init__(self, number):
        super().__init__(f"stopped by {signal.Signals(number).name}")
        self.number = number


@dataclass
class Deck:
    name: str
    text: str
    points: list
    measures: tuple
    extra: dict = field(default_factory=dict)


@dataclass
class Output:
    deck: Deck
    text: str
    cached: bool
    values: list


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


def deck_key(text, base=Path(".")):
    digest = hashlib.sha256()
    digest.update(text.encode())
    for path in included_files(text, base):
        digest.update(str(path).encode())
        digest.update(_file_digest(path).encode())
    digest.update(ngspice_version().encode())
    return digest.hexdigest()


# ---- progress and stopping --------------------------------------------

PROGRESS_SECONDS = 5       # least time between two progress lines in a log
TERMINAL_SECONDS = 0.5     # least time between two updates of a terminal line


class Progress:
    """Decks and points done of the total with the elapsed time: a line
    every PROGRESS_SECONDS in a log, or one updating line on a terminal."""

    def __init__(self, decks, points, log, terminal=None, clock=time.monotonic):
        self.decks, self.points = decks, points
        self.log = log
        self.terminal = terminal
        self.clock = clock
        self.started = self.reported = clock()
        self.decks_done = self.points_done = 0

    def line(self):
        return (f"  decks {self.decks_done} of {self.decks}, points {self.points_done} "
                f"of {self.points}, {self.clock() - self.started:.0f} s")

    def done(self, deck):
        self.decks_done += 1
        self.points_done += len(deck.points)
        if self.decks_done > self.decks:
            raise RunError(f"progress: {self.decks_done} decks done of {self.decks}")
        last = self.decks_done == self.decks
        now = self.clock()
        if self.terminal is not None:
            if last or now - self.reported >= TERMINAL_SECONDS:
                self.reported = now
                self.terminal.write("\r" + self.line() + ("\n" if last else ""))
                self.terminal.flush()
        elif self.log and (last or now - self.reported >= PROGRESS_SECONDS):
            self.reported = now
            self.log(self.line())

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


class Engine:
    def __init__(self, build=Path("build"), jobs=None, log=None, terminal=None):
        self.build = Path(build)
        self.log = log
        self.terminal = terminal if terminal is not None else (_terminal if log else None)
        self.cache = self.build / "cache"
        self.jobs = jobs or os.cpu_count() or 1
        self.folders = queue.Queue()
        for index in range(self.jobs):
            self.folders.put(self.build / "runs" / f"w{index}")
        self.running = set()
        self.lock = threading.Lock()
        self.stopping = threading.Event()

    def _simulate(self, deck, folder):
        """ngspice on one deck in its own session, so that a terminal's
        SIGINT reaches the pool, which kills it, and never ngspice alone."""
        env = dict(os.environ, OMP_NUM_THREADS="1")
        with self.lock:
            if self.stopping.is_set():
                raise RunError(f"{deck.name}: not started, the run is stopping")
            process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, env=env,
                                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                       text=True, errors="replace", start_new_session=True)
            self.running.add(process)
        try:
            stdout, _ = process.communicate()
        finally:
            with self.lock:
                self.running.discard(process)
        if self.stopping.is_set():
            raise RunError(f"{deck.name}: killed, the run is stopping")
        return process.returncode, stdout

    def stop(self):
        """Starts no further deck and kills every ngspice process running."""
        with self.lock:
            self.stopping.set()
            for process in self.running:
                process.kill()

    def run(self, deck):
        key = deck_key(deck.text)
        entry = self.cache / key
        if (entry / "output").is_file():
            text = (entry / "output").read_text()
            return Output(deck, text, True, measure.parse(text, deck))

        folder = self.folders.get()
        try:
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "deck.sp").write_text(deck.text)
            returncode, stdout = self._simulate(deck, folder)
        finally:
            self.folders.put(folder)

        if returncode != 0:
            raise RunError(f"{deck.name}: ngspice exited with {returncode}: "
                           f"{measure.first_error(stdout)}")
        values = measure.parse(stdout, deck)

        # Stored only after every measure of every point was read.
        staging = self.cache / f".{key}.{os.getpid()}.{id(deck)}"
        staging.mkdir(parents=True, exist_ok=True)
        (staging / "output").write_text(stdout)
        (staging / "deck.sp").write_text(deck.text)
        try:
            staging.rename(entry)
        except OSError:
            for item in staging.iterdir():
                item.unlink()
            staging.rmdir()
        return Output(deck, stdout, False, values)

    def run_all(self, decks):
        """Every deck through the pool, outputs in the order of the decks.
        The first failure or a stop kills the running ngspice processes
        and is raised as it is, naming its deck."""
        decks = list(decks)
        progress = Progress(len(decks), sum(len(deck.points) for deck in decks), self.log,
                            self.terminal)
        self.stopping.clear()
        with concurrent.futures.ThreadPoolExecutor(max_workers=self.jobs) as pool:
            futures = [pool.submit(self.run, deck) for deck in decks]
            try:
                for future in concurrent.futures.as_completed(futures):
                    progress.done(future.result().deck)
                return [future.result() for future in futures]
            except BaseException:
                for future in futures:
                    future.cancel()
                self.stop()
                progress.close()
                raise
