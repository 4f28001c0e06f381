cell: pump
kind: block
ports: [VDD, VSS, VOUT]
instances:
  first: {cell: stage1, nets: [VDD, N1, GA, G2, VSS, G2, WA, VSS]}
  second: {cell: stage1, nets: [N1, VOUT, GB, KICK, VSS, G1, WB, VSS]}
devices:
  kick: {kind: cap_cmim, nets: [KICK, N1], w: 10.0, l: 10.0}
