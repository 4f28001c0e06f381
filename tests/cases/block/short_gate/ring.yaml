cell: ring
kind: row
ports: [VDD, VSS, EN, CK]
devices:
  inv_n: {kind: sg13_lv_nmos, nets: [CK, EN, VSS, VSS], w: 1.0, l: 0.13, nf: 1}
  inv_p: {kind: sg13_lv_pmos, nets: [CK, EN, VDD, VDD], w: 1.0, l: 0.13, nf: 1}
