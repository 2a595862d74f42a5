# ------------------------------------------------------------------
# calibration.yaml  kit cells characterised against the hd tables
# ------------------------------------------------------------------
kit: sky130_fd_sc_hd
kit_cell: true

corners:
  calibration:
    - {name: tt_025C_1v80, process: tt, vdd: 1.80, temp: 25}
    - {name: ss_100C_1v60, process: ss, vdd: 1.60, temp: 100}
    - {name: ff_n40C_1v95, process: ff, vdd: 1.95, temp: -40}

cells:
  - {name: sky130_fd_sc_hd__inv_1,    inputs: [A],    output: Y, function: "!A"}
  - {name: sky130_fd_sc_hd__clkinv_4, inputs: [A],    output: Y, function: "!A"}
  - {name: sky130_fd_sc_hd__buf_8,    inputs: [A],    output: X, function: "A"}
  - {name: sky130_fd_sc_hd__nand2_2,  inputs: [A, B], output: Y, function: "!(A&B)"}
  - {name: sky130_fd_sc_hd__ebufn_2,  inputs: [A, TE_B], output: Z, function: "A", three_state: "TE_B"}
