cell: pump
kind: block
ports: [VDD, VSS, VOUT, CKA, CKB]
instances:
  first: {cell: stage1, nets: [VDD, N1, GA, CKB, VSS, WA, VSS]}
  second: {cell: stage1, nets: [N1, VOUT, GB, CKA, VSS, WB, VSS]}
