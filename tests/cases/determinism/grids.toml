# A reduced grid for the worker-count test: two slews a side, off the kit's values.
[TT.constraint_template_7x7]
index_1 = [5, 40]
index_2 = [10, 80]

[TT.delay_template_7x7]
index_1 = [5, 40]
index_2 = [1.44, 5.76]

[TT.mpw_constraint_template_7x7]
index_1 = [5, 40]
