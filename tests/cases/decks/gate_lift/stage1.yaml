cell: stage1
kind: stage
diode: sg13_hv_nmos
devices:
  switch: {w: 2.0, l: 0.5, nf: 6}
  well_source: {w: 1.0, l: 0.5, nf: 1}
  well_cross: {w: 1.0, l: 0.5, nf: 1}
  pull_up: {w: 1.0, l: 0.5, nf: 1}
  pull_down: {w: 1.0, l: 0.6, nf: 1}
  diode: {w: 2.0, l: 0.6, nf: 1}
