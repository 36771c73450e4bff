# Maps one design on one of our libraries and nothing else: yosys -c synth/map.tcl, with the environment's
# ODRING_LIBERTY (the library), ODRING_DESIGN (Verilog), ODRING_TOP (its module) and ODRING_NETLIST (the mapped
# Verilog to write), and ODRING_ABC 1 for a design with logic. abc is left out of a design of flip-flops or
# latches only, because ABC converts the library first and warns when it finds no buffer there.
yosys -import

set liberty $::env(ODRING_LIBERTY)
read_liberty -lib $liberty
read_verilog -icells $::env(ODRING_DESIGN)
synth -top $::env(ODRING_TOP) -flatten
dfflibmap -liberty $liberty
if {$::env(ODRING_ABC)} {
    abc -liberty $liberty
}
splitnets
opt_clean -purge
# every cell left is one of the library's: none of Yosys's own gates or flip-flops
select -assert-none {t:$*}
stat -liberty $liberty
write_verilog -noattr -noexpr $::env(ODRING_NETLIST)
