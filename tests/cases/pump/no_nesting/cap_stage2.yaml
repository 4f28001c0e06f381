../../../../design/cap_stage2.yaml