# Points where the delay tables of commit b66f4be, before the nominal stage refined its axes, missed
# between grid points in dapwis verify nominal. first_build_* are that run's table and ngspice values.

[[point]]
table = "inv_1/A/Y/negative_unate/cell_fall"
slew_ns = 1.04871
load_pf = 0.00167866
first_build_table_ps = 12.9
first_build_ngspice_ps = 16.9

[[point]]
table = "nand2_1/A/Y/negative_unate/cell_fall"
slew_ns = 1.04871
load_pf = 0.00167616
first_build_table_ps = 44.5
first_build_ngspice_ps = 48.6

[[point]]
table = "a21oi_2/B1/Y/negative_unate/cell_fall"
slew_ns = 1.04871
load_pf = 0.00374824
first_build_table_ps = 27.2
first_build_ngspice_ps = 31.4
