# Run by dapwis verify map with LIBERTY and OUTPUT set in the environment.
yosys -import
read_liberty -lib $::env(LIBERTY)
read_verilog synth/chain.v
synth -top chain
abc -liberty $::env(LIBERTY)
opt_clean
check -assert
tee -o $::env(OUTPUT) stat
