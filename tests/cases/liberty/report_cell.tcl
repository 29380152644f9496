read_liberty $::env(LIBERTY_FILE)
report_lib_cell $::env(LIBERTY_CELL)
