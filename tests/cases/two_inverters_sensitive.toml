kind = "logic"
storage = ["Y", "Z"]
sensitive = [["Y", "Z"]]
