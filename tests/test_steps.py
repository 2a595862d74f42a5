# ------------------------------------------------------------------
# test_steps.py  time step of delay points against fine-step runs
# ------------------------------------------------------------------
import tomllib
from pathlib import Path

import pytest
import yaml

from prelay import cells, characterise, grids, kit, liberty, netlist, spice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FIGURES = {"cell_rise": ("rise", "delay"), "rise_transition": ("rise", "transition"),
           "cell_fall": ("fall", "delay"), "fall_transition": ("fall", "transition")}


def direct(cell_list, corner_name, name, related, edge, slew, load, build, fixed_step=None):
    """Delay and transition of one point from the product's deck, at its own
    step or at a fixed one."""
    netlist.write_all(cell_list, build, log=lambda text: None)
    corner, members = next((corner, members) for corner, members in cell_list.select(corner_name)
                           if any(member.name == name for member in members))
    cell = next(member for member in members if member.name == name)
    header = kit.kit_header(cell_list.kit)
    models = kit.models(cell_list.kit)
    _, settle = grids.cell_grid(grids.load(cells.grid_path(cell_list, None)), corner_name, cell)
    jobs = characterise.delay_jobs(cell, corner, header, models,
                                   {related: {edge: [(slew, load)]}}, settle, fixed_step)
    outputs = spice.Engine(build, jobs=2).run_parts([job.part for job in jobs])
    found = characterise.delay_values(corner, header, jobs, outputs)
    return found[(related, edge)][(slew, load)]


def committed_value(path, cell_name, related, group_name, slew, load):
    """Bilinear value of one table of a committed library at a point."""
    library = liberty.parse_file(path)
    cell = next(group for group in library.get_groups("cell")
                if liberty.text(group.args[0]) == cell_name)
    for pin in cell.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            if liberty.text(timing["related_pin"]) == related:
                (group,) = timing.get_groups(group_name)
                slews, loads, values = liberty.read_table(group, f"{path} {cell_name}")
                return grids.bilinear(slews, loads, values, slew, load)
    raise AssertionError(f"{path}: no {group_name} of {cell_name} from {related}")


def test_fast_output_edge_within_one_percent_of_a_fine_step_run(calibration, tmp_path):
    # clkinv_4 A at ss_100C_1v60, 0.1515 ns and 0.5 fF: with the ramp's step
    # alone the rising output read 29.51 ps against 27.91 ps at 0.1 ps
    point = ("ss_100C_1v60", "sky130_fd_sc_hd__clkinv_4", "A", "rise", 0.1515, 0.0005)
    own = direct(calibration, *point, tmp_path / "own")
    fine = direct(calibration, *point, tmp_path / "fine", fixed_step=0.1e-12)
    assert own["transition"] == pytest.approx(fine["transition"], rel=0.01)
    assert own["delay"] == pytest.approx(fine["delay"], rel=0.01)


def test_survivor_of_the_random_draw_against_a_direct_run(tmp_path):
    case = yaml.safe_load((CASES / "survivor_rpt_hv_7.yaml").read_text())
    limits = tomllib.loads((ROOT / case["limits"]).read_text())["limits"]
    edge, figure = FIGURES[case["table"]]
    found = direct(cells.read(ROOT / case["cells"]), case["corner"], case["cell"],
                   case["related"], edge, case["slew_ns"], case["load_pf"], tmp_path,
                   fixed_step=case["step_ps"] * 1e-12)
    written = committed_value(ROOT / case["committed"], case["cell"], case["related"],
                              case["table"], case["slew_ns"], case["load_pf"])
    error_ps = abs(written - found[figure]) * 1000
    error_pct = error_ps / (found[figure] * 1000) * 100
    print(f"{case['cell']} {case['table']}: committed {written * 1000:.2f} ps, direct "
          f"{found[figure] * 1000:.2f} ps ({error_pct:.2f} %, {error_ps:.2f} ps)")
    assert error_pct <= limits["arc_error_pct"] or error_ps <= limits["arc_error_ps"]
