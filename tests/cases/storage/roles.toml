[JOINED]
loops = [["b1", "a1"], ["b2", "a2"]]
roles = ["master", "slave"]
high = ["a1", "b2"]

[PAIR]
loops = [["N_M0_d", "N_M2_d"]]
roles = ["latch"]
high = ["N_M2_d"]
