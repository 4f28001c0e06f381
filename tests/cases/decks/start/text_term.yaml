N1: [-1.5, 5.1, low]
