# ------------------------------------------------------------------
# make_recorded_energy.py  writes recorded_energy.json from ngspice
# ------------------------------------------------------------------
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from prelay import cells, characterise, grids, kit, netlist, spice  # noqa: E402

CELL = "prelay_rpt_hvt_7"
CORNER = "tt_025C_1v80"
LIBRARY = "prelay"
POINT = (0.0531329, 0.00114205)
TARGET = ROOT / "tests" / "cases" / "recorded_energy.json"


def main():
    cell_list = cells.read(ROOT / "cells" / "ci.yaml")
    netlist.write_all(cell_list, ROOT / "build", log=lambda text: None)
    corner, members = cell_list.select(CORNER, LIBRARY)[0]
    cell = next(member for member in members if member.name == CELL)
    header = kit.kit_header(cell_list.kit)
    models = kit.models(cell_list.kit)
    _, settle = grids.cell_grid(grids.load(ROOT / "cells" / "grids.yaml"), CORNER, cell)

    delay = characterise.delay_jobs(cell, corner, header, models, {"A": {"fall": [POINT]}},
                                    settle)
    leakage = characterise.leakage_job(cell, corner, models)
    engine = spice.Engine(ROOT / "build", 2)
    sessions = [spice.sessions([job.part], 1)[0].deck for job in (delay[0], leakage)]
    outputs = engine.run_all(sessions)

    record = {
        "generator": "tests/cases/make_recorded_energy.py (ngspice output of the delay and "
                     "leakage sessions of the product); do not edit",
        "cell": CELL, "corner": CORNER, "table": "fall",
        "key": list(delay[0].key), "indices": [list(POINT)],
        "states": delay[0].states, "points": delay[0].part.points,
        "delay_output": outputs[0].text,
        "leakage_points": leakage.part.points,
        "leakage_output": outputs[1].text,
    }
    TARGET.write_text(json.dumps(record, indent=1) + "\n")
    print(f"wrote {TARGET}")


if __name__ == "__main__":
    main()
