cell: pair
kind: block
ports: [VDD, VSS, EN, CK]
instances:
  ring: {cell: ring, nets: [VDD, VSS, EN, CK]}
devices:
  boot: {kind: cap_cmim, nets: [CK, VSS], w: 10.0, l: 10.0}
  reset: {kind: sg13_hv_nmos, nets: [CK, EN, VSS, VSS], w: 1.0, l: 0.5, nf: 2}
