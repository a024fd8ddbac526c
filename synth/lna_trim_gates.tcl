yosys -import
set liberty $::env(LIBERTY)

# The Liberty is read as blackboxes first, so that the cells keep their pins and directions.
read_liberty -lib $liberty
read_slang rtl/lna_trim.sv
synth -top lna_trim -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean

# CONSTANTS ON TIE CELLS
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean
check -assert
stat -liberty $liberty
write_json $::env(JSON)
