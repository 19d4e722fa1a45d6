kind = "logic"
shared_lines = 0
