../../../../design/cap_stage.yaml