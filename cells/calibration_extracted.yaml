# ------------------------------------------------------------------
# calibration_extracted.yaml  kit cells from their C-only extracted layouts
# ------------------------------------------------------------------
# The same five cells as calibration.yaml, characterised from
# build/extracted/CELL.spice, which `signoff extract
# signoff/calibration_extracted.toml` writes (make extracted), so that the
# engine and signoff simulate the very same netlist. Their grids are kept
# apart from the plain cells' ones, in cells/grids_extracted.yaml.
kit: sky130_fd_sc_hd
kit_cell: true
netlist: extracted
grids: cells/grids_extracted.yaml

corners:
  calibration_extracted:
    - {name: tt_025C_1v80, process: tt, vdd: 1.80, temp: 25}

cells:
  - {name: sky130_fd_sc_hd__inv_1,    inputs: [A],    output: Y, function: "!A"}
  - {name: sky130_fd_sc_hd__clkinv_4, inputs: [A],    output: Y, function: "!A"}
  - {name: sky130_fd_sc_hd__buf_8,    inputs: [A],    output: X, function: "A"}
  - {name: sky130_fd_sc_hd__nand2_2,  inputs: [A, B], output: Y, function: "!(A&B)"}
  - {name: sky130_fd_sc_hd__ebufn_2,  inputs: [A, TE_B], output: Z, function: "A", three_state: "TE_B"}
