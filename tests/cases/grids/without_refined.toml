# A grid file as written before the refined counts, which must still load.
[TT.constraint_template_7x7]
index_1 = [5, 10, 20, 40, 80, 160, 320]
index_2 = [5, 10, 20, 40, 80, 160, 320]

[TT.mpw_constraint_template_7x7]
index_1 = [5, 10, 20, 40, 50, 60, 80, 160, 320]
