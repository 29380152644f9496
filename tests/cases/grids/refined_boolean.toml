[TT.mpw_constraint_template_7x7]
index_1 = [5, 10, 20]
refined = [true]
