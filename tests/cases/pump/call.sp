Start level from a function the decks may not call
.ic v(xdut.n1)={abs(vdd)}
.end
