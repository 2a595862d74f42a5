# ------------------------------------------------------------------
# bench.py  engine overhead against bare ngspice on inv_1
# ------------------------------------------------------------------
import concurrent.futures
import os
import shutil
import subprocess
import time
from pathlib import Path

from prelay import cells, characterise, grids, kit, spice

CELL = "sky130_fd_sc_hd__inv_1"


def run(cell_list_path, grid_path, build, jobs, log=print):
    cell_list = cells.read(cell_list_path)
    cell = next(c for c in cell_list.cells if c.name == CELL)
    corner = cell_list.corners[0]
    header = kit.kit_header(cell_list.kit)
    models = kit.models(cell_list.kit)
    grid, settle = grids.cell_grid(grids.load(cells.grid_path(cell_list, grid_path)), corner.name, cell)

    folder = Path(build) / "bench"
    shutil.rmtree(folder, ignore_errors=True)
    engine = spice.Engine(folder, jobs)
    jobs_list = characterise.jobs_for(cell, corner, header, models, grid, settle)
    parts = [job.part for job in jobs_list]
    decks = [session.deck for session in spice.sessions(parts, engine.jobs)]

    started = time.perf_counter()
    outputs = engine.run_parts(parts)
    characterise.tables(cell, corner, header, grid, jobs_list, outputs)
    engine_time = time.perf_counter() - started

    bare = folder / "bare"

    def bare_run(index):
        place = bare / f"d{index}"
        place.mkdir(parents=True)
        (place / ".spiceinit").write_text(spice.INIT)
        (place / "deck.sp").write_text(engine.text(decks[index]))
        env = dict(os.environ, OMP_NUM_THREADS="1")
        subprocess.run(["ngspice", "-b", "deck.sp"], cwd=place, env=env, check=True,
                       stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)

    started = time.perf_counter()
    with concurrent.futures.ThreadPoolExecutor(max_workers=engine.jobs) as pool:
        list(pool.map(bare_run, range(len(decks))))
    bare_time = time.perf_counter() - started

    started = time.perf_counter()
    outputs = engine.run_parts(parts)
    characterise.tables(cell, corner, header, grid, jobs_list, outputs)
    cached_time = time.perf_counter() - started
    if not all(output.cached for output in outputs):
        raise spice.RunError("the re-run did not come from the cache")

    points = sum(len(deck.points) for deck in decks)
    log(f"{CELL}: {len(decks)} decks, {points} points, {engine.jobs} workers")
    log(f"prelay        {engine_time:8.2f} s")
    log(f"bare ngspice  {bare_time:8.2f} s")
    log(f"ratio         {engine_time / bare_time:8.3f}")
    log(f"cached re-run {cached_time:8.2f} s")
