cell: cap_stage
kind: cap_array
unit: 36.5
gap: 0.6
columns: 2
rows: 2
rules:
  MIM.b: 0.6021
