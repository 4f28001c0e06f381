cell: toy
kind: row
ports: [VDD, VSS, EN, A, Y]
devices:
  inv_n: {kind: sg13_lv_nmos, nets: [Y, A, VSS, VSS], w: 1.0, l: 0.13, nf: 2}
  inv_p: {kind: sg13_lv_pmos, nets: [Y, A, VDDL, VDD], w: 1.0, l: 0.13, nf: 2}
  header: {kind: sg13_hv_pmos, nets: [VDDL, ENB, VDD, VDD], w: 2.0, l: 0.4, nf: 3}
  enb_p: {kind: sg13_hv_pmos, nets: [ENB, EN, VDD, VDDL], w: 1.0, l: 0.4, nf: 1}
  enb_n: {kind: sg13_hv_nmos, nets: [ENB, EN, VSS, VSS], w: 1.0, l: 0.45, nf: 1}
