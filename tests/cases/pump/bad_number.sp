Start level that is not a number
.ic v(xdut.n1)=1.2.3
.end
