cell: stage1
kind: stage
devices:
  switch: {w: 2.0, l: 0.5, nf: 6
