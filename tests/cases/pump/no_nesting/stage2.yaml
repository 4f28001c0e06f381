../../../../design/stage2.yaml