[TT.constraint_template_7x7]
index_1 = [5, 20, 10]
index_2 = [5, 10, 20]
