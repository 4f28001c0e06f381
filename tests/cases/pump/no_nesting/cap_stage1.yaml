../../../../design/cap_stage1.yaml