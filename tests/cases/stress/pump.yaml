cell: pump
kind: block
ports: [VDD, VSS, VOUT, CKA, CKB]
instances:
  first: {cell: stage1, nets: [VDD, N1, GA, CKB, VSS, CKB, WA, VSS]}
  second: {cell: stage1, nets: [N1, VOUT, GB, CKA, VSS, CKA, WB, VSS]}
devices:
  kick: {kind: cap_cmim, nets: [KICK, CKB], w: 10.0, l: 10.0}
  reset: {kind: sg13_hv_nmos, nets: [VDD, N1, KICK, VSS], w: 2.0, l: 0.6, nf: 2}
