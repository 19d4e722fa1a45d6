kind = "logic"
shared_lines = 2
storage = ["Y", "Z"]
sensitive = [["Y", "Z"]]
