kind = "logic"
shared_lines = 0
sensitive = [["Y", "VSS"]]
