Parameters but no start state
.param n1_ic={vdd}
.end
