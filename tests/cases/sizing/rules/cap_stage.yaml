cell: cap_stage
kind: cap_array
unit: 5.0
gap: 0.6
columns: 2
rows: 1
rules:
  MIM.b: 0.65
  TV1.d: 0.5
