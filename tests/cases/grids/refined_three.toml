[TT.constraint_template_7x7]
index_1 = [5, 10, 20]
index_2 = [5, 10, 20]
refined = [3, 0]
