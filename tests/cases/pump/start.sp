Start levels from parameters
.param top={max(vdd, 1.1)} low={min(2*vdd, 2.2)}
.param n1_ic={-0.5*vdd*vdd +2*vdd -1} well_ic={top - low/4}
.ic v(xdut.n1)={n1_ic} v(vout)={top + low} v(xdut.gate)=1500m v(xdut.well)={well_ic}
.tran 1n 10n
.end
