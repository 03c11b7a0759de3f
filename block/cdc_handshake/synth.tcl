yosys -import

set rtl    block/cdc_handshake/rtl/cdc_handshake.v
set lib    lib/epochsync_typ_1p20V_25C.lib
set out    build/block
file mkdir $out

# READ
read_liberty -lib $lib
read_verilog $rtl
hierarchy -check -top cdc_handshake

# MAP
synth -top cdc_handshake -flatten
dfflibmap -liberty $lib
# abc refuses a Liberty file with only two combinational cells, so it maps onto
# generic NAND and NOT gates and a techmap puts the library cells in their place
abc -g NAND
techmap -map block/cells_map.v
opt_clean -purge

# CHECK
check -assert
tee -o $out/synth_stat.txt stat -liberty $lib

write_verilog -noattr -noexpr $out/synth.v
