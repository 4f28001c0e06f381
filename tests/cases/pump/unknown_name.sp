Start level from a parameter that is never set
.ic v(xdut.n1)={vdd*gain}
.end
