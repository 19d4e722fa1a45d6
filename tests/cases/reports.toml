# Figures that the build report of each cell must show, judged by scripts/report_check.py
[ectal_dice_1]
sites = 19
sites_without_pairs = 18
metal1 = ["q0", "q1", "q2", "q3", "CLK"]
# deterministic seconds of all placement solves at the most
placement_s = 60
