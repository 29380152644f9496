# One index value a side for the interrupt test, so that a build is the 80 pin capacitance runs and a few more.
[TT.constraint_template_7x7]
index_1 = [20]
index_2 = [20]

[TT.delay_template_7x7]
index_1 = [20]
index_2 = [1.44]

[TT.mpw_constraint_template_7x7]
index_1 = [20]
