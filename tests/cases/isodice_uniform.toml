kind = "logic"
# A prototype of the order question found twelve shared lines at 27 sites and ended UNKNOWN for thirteen
shared_lines = 12
storage = ["q0", "q1", "q2", "q3", "w3", "w4"]
sensitive = [["q0", "q1"], ["q0", "q2"], ["q0", "q3"], ["q1", "q2"], ["q1", "q3"], ["q2", "q3"]]

# With GATE low, mp5, mn4, mp6 and mn7 conduct, and the keeper's mpk2 or mnk2 joins k1 or k2 to q1
[joined]
q0 = ["f0p", "f0n"]
q1 = ["k1", "k2"]
q2 = ["f2p", "f2n"]
