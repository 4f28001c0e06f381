cell: stage2
kind: stage
diode: sg13_hv_pmos
devices:
  switch: {w: 2.0, l: 0.5, nf: 4}
  well_source: {w: 1.0, l: 0.5, nf: 1}
  well_cross: {w: 1.0, l: 0.5, nf: 1}
  pull_up: {w: 4.0, l: 0.5, nf: 4}
  lift: {w: 1.0, l: 2.0, nf: 1}
  boost: {w: 1.0, l: 0.5, nf: 1}
  pull_down: {w: 2.0, l: 0.6, nf: 2}
  diode: {w: 2.0, l: 0.5, nf: 1}
