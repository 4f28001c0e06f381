../../../../design/oscillator.yaml