* stand-ins for the kit's MIM unit and NWell diode, so that the hand case runs without the kit
.subckt cap_cmim PLUS MINUS l=1u w=1u
C1 PLUS MINUS 2p
.ends cap_cmim
.subckt ddnwpsub nwell bn ab=1p pb=1u
C1 nwell bn 30f
.ends ddnwpsub
