# ------------------------------------------------------------------
# spice.py  ngspice runs, raw-output cache and run pool
# ------------------------------------------------------------------
import concurrent.futures
import hashlib
import os
import queue
import re
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

from prelay import measure


class RunError(Exception):
    pass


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


# ---- single run -----------------------------------------------------

PROGRESS_SECONDS = 10    # least time between two progress lines


class Engine:
    def __init__(self, build=Path("build"), jobs=None, log=None):
        self.build = Path(build)
        self.log = log
        self.cache = self.build / "cache"
        self.jobs = jobs or os.cpu_count() or 1
        self.folders = queue.Queue()
        for index in range(self.jobs):
            self.folders.put(self.build / "runs" / f"w{index}")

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
            env = dict(os.environ, OMP_NUM_THREADS="1")
            done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env,
                                  stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                  text=True, errors="replace")
        finally:
            self.folders.put(folder)

        if done.returncode != 0:
            raise RunError(f"{deck.name}: ngspice exited with {done.returncode}: "
                           f"{measure.first_error(done.stdout)}")
        values = measure.parse(done.stdout, deck)

        # Stored only after every measure of every point was read.
        staging = self.cache / f".{key}.{os.getpid()}.{id(deck)}"
        staging.mkdir(parents=True, exist_ok=True)
        (staging / "output").write_text(done.stdout)
        (staging / "deck.sp").write_text(deck.text)
        try:
            staging.rename(entry)
        except OSError:
            for item in staging.iterdir():
                item.unlink()
            staging.rmdir()
        return Output(deck, done.stdout, False, values)

    def run_all(self, decks):
        decks = list(decks)
        total_points = sum(len(deck.points) for deck in decks)
        with concurrent.futures.ThreadPoolExecutor(max_workers=self.jobs) as pool:
            futures = [pool.submit(self.run, deck) for deck in decks]
            try:
                done = points = 0
                reported = time.monotonic()
                for future in concurrent.futures.as_completed(futures):
                    output = future.result()
                    done += 1
                    points += len(output.deck.points)
                    now = time.monotonic()
                    if self.log and (now - reported >= PROGRESS_SECONDS or done == len(decks)):
                        reported = now
                        self.log(f"  decks {done} of {len(decks)}, "
                                 f"points {points} of {total_points}")
                return [future.result() for future in futures]
            except BaseException:
                for future in futures:
                    future.cancel()
                raise
