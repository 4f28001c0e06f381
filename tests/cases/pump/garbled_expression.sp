Start level with a broken expression
.param n1_ic={vdd*+}
.ic v(xdut.n1)={n1_ic}
.end
