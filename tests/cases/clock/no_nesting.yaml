# Nesting removed: the gate NANDs take the delay tap X in place of the plate sense S, so each
# gate phase rises with its plate. The sense devices are left driving nothing.
cell: clock_driver
rewire:
  gate1_s_p: {G: X1}
  gate1_s_n: {G: X1}
  gate2_s_p: {G: X2}
  gate2_s_n: {G: X2}
was:
  gate1_s_p: {G: S1}
  gate1_s_n: {G: S1}
  gate2_s_p: {G: S2}
  gate2_s_n: {G: S2}
