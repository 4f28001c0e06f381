N1: [-1.5, 5.1, -2.6]
GATE1: [5.0, -2.6]
