kind = "logic"
shared_lines = 2
