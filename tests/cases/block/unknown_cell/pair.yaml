cell: pair
kind: block
ports: [VDD, VSS, EN, CK]
instances:
  ring: {cell: nokit_ring, nets: [VDD, VSS, EN, CK]}
devices:
  boot: {kind: cap_cmim, nets: [CK, VSS], w: 10.0, l: 10.0}
