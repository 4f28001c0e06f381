- cell: stage1
- kind: stage
