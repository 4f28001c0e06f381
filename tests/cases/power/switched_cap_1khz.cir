Switched-capacitor divider at 1 kHz for time-step weighted power
* SWITCHED CAPACITOR
VCC vcc 0 DC 1
R1 vcc vr1 10
S1 vr1 vc1 phi1 0 swp
C1 vc1 0 1u
S2 vc1 vr2 phi2 0 swp
R2 vr2 vout 10
COUT vout 0 20u
RL vout 0 10k
.model swp sw(vt=0.5 vh=0.2 ron=1m roff=100meg)

* CLOCK PHASES
* Each phase is on for 403 us of the 1 ms period. The 97 us dead zones are centred on
* every half and whole millisecond, and a window edge on a whole millisecond sees no
* switch current.
VPHI1 phi1 0 PULSE(0 1 48.5u 1n 1n 403u 1m)
VPHI2 phi2 0 PULSE(0 1 548.5u 1n 1n 403u 1m)

* Saving starts at 199 ms because the first saved point falls a little after tstart,
* and the window from 200 ms to 220 ms must lie inside the data.
.tran 3u 220m 199m 3u
.end
