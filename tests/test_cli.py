# ------------------------------------------------------------------
# test_cli.py  the prelay command on bad input
# ------------------------------------------------------------------
import pytest

from prelay.cli import main


def test_missing_cell_list_fails(tmp_path, capsys):
    assert main(["--build", str(tmp_path), "lib", str(tmp_path / "absent.yaml")]) == 1
    assert "absent.yaml" in capsys.readouterr().err


def test_missing_grid_fails(tmp_path, capsys):
    grid = tmp_path / "grids.yaml"
    grid.write_text("{}\n")
    assert main(["--build", str(tmp_path), "lib", "cells/calibration.yaml",
                 "--grids", str(grid)]) == 1
    assert "no grid for sky130_fd_sc_hd__inv_1" in capsys.readouterr().err


def test_zero_jobs_is_refused(tmp_path):
    with pytest.raises(SystemExit):
        main(["--jobs", "0", "lib"])


def test_energy_playback_without_a_built_library_fails(tmp_path, capsys):
    assert main(["--build", str(tmp_path), "check-power", "cells/calibration.yaml"]) == 1
    assert "calibration__tt_025C_1v80.lib" in capsys.readouterr().err


def test_unsettled_energy_tail_ends_the_run_with_its_message(tmp_path, capsys, monkeypatch):
    from prelay import library, tail

    def unsettled(*arguments, **keywords):
        raise tail.TailError("energy tail of cell_a B rise at tt_025C_1v80: not settled")

    monkeypatch.setattr(library, "build", unsettled)
    assert main(["--build", str(tmp_path), "lib", "cells/calibration.yaml"]) == 1
    assert "energy tail of cell_a B rise" in capsys.readouterr().err
