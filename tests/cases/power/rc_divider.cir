RC divider stepped from 1 V to 2 V
V1 in 0 PULSE(1 2 10u 1n 1n 1 1)
R1 in out 1k
R2 out 0 3k
C1 out 0 1n
.tran 1u 100u
.end
