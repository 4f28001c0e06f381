cell: cap_stage
kind: cap_array
unit: 36.5
columns: 2
rows: 2
