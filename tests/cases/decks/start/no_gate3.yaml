N1: [-1.5519, 5.109, -2.6136]
GATE1: [-1.5023, 5.0136, -2.6103]
WELL1: [-2.1722, 6.4099, -3.0068]
N2: [-6.5382, 18.626, -10.8328]
GATE2: [-6.603, 18.7746, -10.9052]
PU2: [-5.7487, 15.7113, -9.4127]
WELL2: [-5.8788, 16.8963, -9.6765]
VOUT: [-8.3895, 24.3589, -13.9025]
BOOT: [0.1295, 0.7004, 0.1879]
PU3: [-8.7429, 24.3094, -14.317]
WELL3: [-8.3654, 24.2744, -13.8247]
