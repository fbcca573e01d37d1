# Off-grid points that missed at review. They came from a random draw of 10 off-grid points per
# tmpw table, with direct ngspice bisection against the written Liberty of the first build.
# dapwis verify pulse checks each of them on every run, in CI as well.

[[point]]
table = "dlygate4sd3_1/A/X/positive_unate/tmpw_high"
slew_ns = 0.8059
load_pf = 0.03009
first_build_table_ps = 218.1
first_build_ngspice_ps = 207.3

[[point]]
table = "dlygate4sd3_1/A/X/positive_unate/tmpw_low"
slew_ns = 0.0202
load_pf = 0.04126
first_build_table_ps = 245.5
first_build_ngspice_ps = 231.9
