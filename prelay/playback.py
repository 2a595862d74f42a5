# ------------------------------------------------------------------
# playback.py  shared runner of the table playback checks
# ------------------------------------------------------------------
from pathlib import Path

from prelay import measure, report, spice


def start(*outputs):
    """Removes the outputs of an earlier run, so that a run that stops early
    leaves no figures of it behind."""
    for output in outputs:
        Path(output).unlink(missing_ok=True)


def run_parts(parts, build, jobs, error, log, label):
    """Every playback part through one pool; a failed run raises error."""
    engine = spice.Engine(Path(build), jobs, log)
    log(f"{label}: {len(parts)} parts, {sum(len(part.points) for part in parts)} points")
    try:
        return engine.run_parts(parts)
    except (spice.RunError, measure.MeasureError) as found:
        raise error(str(found)) from None


def finish(output, columns, rows, failures, error, heading, log):
    """Rows to the check's CSV; any failure raises error under heading."""
    report.write_rows(output, columns, rows)
    log(f"wrote {output}")
    if failures:
        raise error(f"{heading}:\n  " + "\n  ".join(failures))
