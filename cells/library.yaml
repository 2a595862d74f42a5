# ------------------------------------------------------------------
# library.yaml  own repeater, buffer and NAND2 library
# ------------------------------------------------------------------
# A cell named here and in cells/ci.yaml must have the same record,
# because both lists share the grids of cells/grids.yaml.
kit: sky130_fd_sc_hd
kit_cell: false

corners:
  prelay:
    - {name: tt_025C_1v80, process: tt, vdd: 1.80, temp: 25}

cells:
  # std flavour
  - name: prelay_rpt_std_7
    kind: rpt
    flavour: std
    unit: {wn_um: 0.65, wp_um: 1.0, l_um: 0.15}
    stages: {rule: geometric, first: 1, count: 3}
  - name: prelay_rpt_std_20
    kind: rpt
    flavour: std
    unit: {wn_um: 0.65, wp_um: 1.0, l_um: 0.15}
    stages: {rule: geometric, first: 1, count: 4}
  - name: prelay_buf_std_4
    kind: buf
    flavour: std
    unit: {wn_um: 0.65, wp_um: 1.0, l_um: 0.15}
    stages: {rule: geometric, first: 1, ratio: 4, count: 2}
  - name: prelay_buf_std_8
    kind: buf
    flavour: std
    unit: {wn_um: 0.65, wp_um: 1.0, l_um: 0.15}
    stages: {rule: geometric, first: 2, ratio: 4, count: 2}
  - name: prelay_nand2_std_1
    kind: nand2
    flavour: std
    unit: {wn_um: 0.65, wp_um: 1.0, l_um: 0.15}
    size: 1
  - name: prelay_nand2_std_2
    kind: nand2
    flavour: std
    unit: {wn_um: 0.65, wp_um: 1.0, l_um: 0.15}
    size: 2

  # lvt flavour (the lvt pfet has no model below L = 0.35 um)
  - name: prelay_rpt_lvt_8
    kind: rpt
    flavour: lvt
    unit: {wn_um: 1.0, wp_um: 2.0, l_um: 0.35}
    stages: {rule: zhou, first: 1, a: 2.5, epsilon: 0.1, count: 3}
  - name: prelay_buf_lvt_4
    kind: buf
    flavour: lvt
    unit: {wn_um: 1.0, wp_um: 2.0, l_um: 0.35}
    stages: {rule: geometric, first: 1, ratio: 4, count: 2}
  - name: prelay_nand2_lvt_2
    kind: nand2
    flavour: lvt
    unit: {wn_um: 1.0, wp_um: 2.0, l_um: 0.35}
    size: 2

  # hvt flavour
  - name: prelay_rpt_hvt_7
    kind: rpt
    flavour: hvt
    unit: {wn_um: 0.65, wp_um: 1.0, l_um: 0.15}
    stages: {rule: geometric, first: 1, count: 3}
  - name: prelay_buf_hvt_4
    kind: buf
    flavour: hvt
    unit: {wn_um: 0.65, wp_um: 1.0, l_um: 0.15}
    stages: {rule: geometric, first: 1, ratio: 4, count: 2}
  - name: prelay_nand2_hvt_2
    kind: nand2
    flavour: hvt
    unit: {wn_um: 0.65, wp_um: 1.0, l_um: 0.15}
    size: 2
