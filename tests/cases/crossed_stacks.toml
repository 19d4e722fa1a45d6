kind = "logic"
shared_lines = 3
