cell: stage1
kind: stage
diode: sg13_hv_nmos
devices:
  switch: {w: 1.0003, l: 0.5, nf: 6}
