kind = "logic"
storage = ["a1", "b1"]
sensitive = [["a1", "b1"]]
