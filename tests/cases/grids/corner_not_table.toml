TT = 5
