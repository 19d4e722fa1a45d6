kind = "logic"
shared_lines = 1
