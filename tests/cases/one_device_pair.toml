kind = "logic"
sensitive = [["Y", "VSS"]]
