[TT]
mpw_constraint_template_7x7 = [5, 10, 20]
