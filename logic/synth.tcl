#-------------------------------------------------------------------------------
# synth.tcl   sar_ctrl synthesis to sg13g2 standard cells
#-------------------------------------------------------------------------------
# Run from the repository root as `yosys -c logic/synth.tcl`.

yosys -import

set stdcell $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty $stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set outdir  build/logic

file mkdir $outdir

# elaborate and map
read_liberty -lib $liberty
read_slang logic/sar_ctrl.sv
synth -top sar_ctrl
dfflibmap -liberty $liberty

# clock root
# The flow builds the clock tree, but the netlist is also simulated as it
# comes out of synthesis: one buf_1 from the pin gave CLK a 1.3 ns edge at 50
# flip-flops, which broke the sequence at transistor level.
setattr -set clkbuf_sink 1 =sg13g2_dfrbpq_1/w:CLK
clkbufmap -buf sg13g2_buf_8 X:A w:clk
abc -liberty $liberty
opt_clean -purge

# ties and port feedthroughs
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge
check -assert

yosys rename sar_ctrl sar_ctrl_syn
tee -o $outdir/sar_ctrl_syn.stat stat -liberty $liberty

# netlists
write_verilog -noattr -noexpr $outdir/sar_ctrl_syn.v
source logic/to_spice.tcl
to_spice $outdir/sar_ctrl_syn.v $stdcell/spice/sg13g2_stdcell.spice $outdir/sar_ctrl_syn.spice
