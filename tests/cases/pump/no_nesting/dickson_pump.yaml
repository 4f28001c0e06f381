cell: dickson_pump
kind: block
ports: [VDD, VSS, EN, VOUT]
instances:
  # CLOCK
  oscillator: {cell: oscillator, nets: [VDD, VSS, EN, CK]}
  clock_driver: {cell: clock_driver, nets: [VDD, VSS, EN, CK, CK1, CK2, G1, G2]}

  # CHAIN
  # Each pull-up is driven from the gate phase of its own pull-down, directly in stage1 and through a lift
  # capacitor onto PU2 and PU3 in the higher stages.
  stage1: {cell: stage1, nets: [VDD, N1, GATE1, CK2, VSS, CK2, WELL1, VSS]}
  stage2: {cell: stage2, nets: [N1, N2, GATE2, CK1, VSS, PU2, VDD, WELL2, VSS]}
  output: {cell: output_stage, nets: [N2, VOUT, GATE3, BOOT, N1, PU3, WELL3, VSS]}

  # CAPACITORS
  cap1: {cell: cap_stage1, nets: [N1, CK1]}
  cap2: {cell: cap_stage2, nets: [N2, CK2]}
  cap_output: {cell: cap_output, nets: [VOUT, VSS]}
devices:
  # LIFT
  # PU2 and PU3 sit at the stage output while its gate phase is high and drop by about 0.9 VDD when it falls.
  lift2: {kind: cap_cmim, nets: [PU2, CK1], w: 14.0, l: 14.0}
  lift3: {kind: cap_cmim, nets: [PU3, CK2], w: 14.0, l: 14.0}

  # BOOTSTRAP
  # BOOT is reset to VDD while N1 is high and kicked to about 2 VDD by G2 while N1 is low.
  boot: {kind: cap_cmim, nets: [BOOT, CK2], w: 10.0, l: 10.0}
  boot_reset: {kind: sg13_hv_nmos, nets: [VDD, N1, BOOT, VSS], w: 2.0, l: 0.6, nf: 2}
