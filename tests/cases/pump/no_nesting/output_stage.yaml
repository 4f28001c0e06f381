../../../../design/output_stage.yaml