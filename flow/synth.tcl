yosys -import

set lib $::env(PUFTICK_SYNTH_LIB)
set dont_use {}
foreach cell {sg13g2_lgcp_1 sg13g2_sighold sg13g2_slgcp_1 sg13g2_dfrbp_2} { lappend dont_use -dont_use $cell }

read_liberty -lib $lib
# the clock gates as the kit's integrated clock gate cell
read_slang -D PUFTICK_KIT_CLOCK_GATE --top puftick_ctrl $::env(PUFTICK_RTL)
setattr -unset init
hierarchy -check -top puftick_ctrl
synth -top puftick_ctrl -flatten

# register cells named after their registers, as the flow's own synthesis names them
renames -wire
opt -purge

techmap -map $::env(PUFTICK_LATCH_MAP)
dfflibmap -liberty $lib {*}$dont_use
opt
setundef -zero

# Yosys's own mapping script, which gave this logic about a third fewer cells than the flow's
abc -liberty $lib {*}$dont_use
splitnets
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X

tee -o $::env(PUFTICK_SYNTH_STAT) stat -liberty $lib
check -assert -mapped
write_verilog -nohex -nodec $::env(PUFTICK_SYNTH_NETLIST)
