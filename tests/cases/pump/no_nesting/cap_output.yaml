../../../../design/cap_output.yaml