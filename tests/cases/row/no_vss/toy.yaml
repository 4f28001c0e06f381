cell: toy
kind: row
ports: [VDD, A, Y]
devices:
  inv_p: {kind: sg13_lv_pmos, nets: [Y, A, VDD, VDD], w: 1.0, l: 0.13, nf: 2}
