# ------------------------------------------------------------------
# mapping.py  Yosys mapping check on written libraries
# ------------------------------------------------------------------
import json
import os
import re
import subprocess
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "synth" / "map.tcl"
DESIGN = ROOT / "tests" / "cases" / "small.v"
TOP = "small"

PROBLEM = re.compile(r"^(ABC: )?(Warning|WARNING|ERROR|Error)\b")
FINISHED = "End of script."
CONSOLE = "---- console (stdout and stderr) " + "-" * 38


class MappingError(Exception):
    pass


@dataclass
class Summary:
    library: str
    cells: int
    types: dict

    def line(self):
        used = ", ".join(f"{count} {name}" for name, count in self.types.items())
        return f"mapping {self.library}: {self.cells} cells ({used})"


def _read(path, library, what):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise MappingError(f"{library}: no {what} at {path}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MappingError(f"{library}: cannot read the {what} {path}: {error}") from None


# ---- library ----------------------------------------------------------

def library_cells(path):
    path = Path(path)
    text = _read(path, path.stem, "Liberty file")
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise MappingError(f"{path.stem}: cannot parse {path}: {error}") from None
    names = {str(group.args[0]).strip().strip('"')
             for group in library.get_groups("cell") if group.args}
    if not names:
        raise MappingError(f"{path.stem}: {path} has no cell")
    return names


# ---- log and netlist --------------------------------------------------

def check_log(text, library):
    for line in text.splitlines():
        if PROBLEM.match(line):
            raise MappingError(f"{library}: yosys reported: {line.strip()}")
    if FINISHED not in text:
        raise MappingError(f"{library}: the yosys log does not reach '{FINISHED}'")


def check_netlist(path, cells, library):
    text = _read(path, library, "netlist")
    try:
        modules = json.loads(text)["modules"]
        instances = [instance["type"] for module in modules.values()
                     for instance in module.get("cells", {}).values()]
    except (json.JSONDecodeError, KeyError, TypeError, AttributeError) as error:
        raise MappingError(f"{library}: {path} is not a Yosys JSON netlist: {error}") from None

    foreign = sorted(set(instances) - set(cells))
    if foreign:
        raise MappingError(f"{library}: netlist holds cell type {', '.join(foreign)}, "
                           "which is not in the library")
    if not instances:
        raise MappingError(f"{library}: netlist {path} holds no cell")
    return dict(sorted(Counter(instances).items()))


# ---- yosys run --------------------------------------------------------

def _yosys(command, folder, log_path, library):
    env = dict(os.environ, TMPDIR="/tmp")
    try:
        process = subprocess.Popen(command, cwd=folder, env=env, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True, errors="replace")
    except FileNotFoundError:
        raise MappingError(f"{library}: yosys is not on PATH") from None
    console, _ = process.communicate()

    # Keep the console output as well, because ABC prints some reasons on stderr alone.
    if console.strip():
        with open(log_path, "a") as log:
            log.write(f"\n{CONSOLE}\n{console}")
    return process.returncode


def run(liberty_path, design=DESIGN, top=TOP, build=Path("build")):
    liberty_path = Path(liberty_path).resolve()
    library = liberty_path.stem
    cells = library_cells(liberty_path)
    design = Path(design).resolve()
    for path, what in ((design, "design"), (SCRIPT, "mapping script")):
        if not path.is_file():
            raise MappingError(f"{library}: no {what} at {path}")

    folder = (Path(build) / "map" / library).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    log_path = folder / "yosys.log"
    netlist = folder / "netlist.json"
    for stale in (log_path, netlist):
        stale.unlink(missing_ok=True)

    command = ["yosys", "-q", "-l", str(log_path), "-c", str(SCRIPT), "--",
               str(liberty_path), str(design), top, str(folder)]
    code = _yosys(command, folder, log_path, library)
    text = _read(log_path, library, "yosys log")
    if code != 0:
        problems = list(dict.fromkeys(line.strip() for line in text.splitlines()
                                      if PROBLEM.match(line)))
        errors = [line for line in problems if not line.startswith("Warning:")]
        reason = "; ".join(errors or problems) or f"see {log_path}"
        raise MappingError(f"{library}: yosys exited with {code}: {reason}")
    check_log(text, library)

    types = check_netlist(netlist, cells, library)
    return Summary(library, sum(types.values()), types)


def check_all(build=Path("build"), design=DESIGN, top=TOP, log=print):
    paths = sorted((Path(build) / "lib").glob("*.lib"))
    if not paths:
        raise MappingError(f"no library in {Path(build) / 'lib'}; run make lib first")
    summaries = []
    for path in paths:
        summary = run(path, design, top, build)
        log(summary.line())
        summaries.append(summary)
    return summaries
