kind = "logic"
shared_lines = 0
storage = ["a1", "b1"]
sensitive = [["a1", "b1"]]
