cell: stage1
kind: stage
diode: sg13_hv_nmos
devices:
  switch: {w: "2.0", l: 0.5, nf: 6}
