# Nesting removed: the sense PMOS of each gate-phase stack is held on, so each gate phase rises as soon
# as its clock half starts, ahead of its plate. The sense devices are left driving nothing.
cell: clock_driver
rewire:
  gate1_sense_p: {G: VSS}
  gate2_sense_p: {G: VSS}
was:
  gate1_sense_p: {G: SB1}
  gate2_sense_p: {G: SB2}
