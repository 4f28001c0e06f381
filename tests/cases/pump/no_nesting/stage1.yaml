../../../../design/stage1.yaml