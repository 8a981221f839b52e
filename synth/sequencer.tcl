# sequencer synthesis onto sky130_fd_sc_hd
yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out $::env(SYNTH_OUT)

read_liberty -lib $liberty
read_slang -D SKY130_CLOCK_GATE rtl/sequencer.sv --top sequencer
hierarchy -check -top sequencer
# keep the RTL state encoding, since the RUN preset is written from it
synth -top sequencer -flatten -nofsm

# map registers and latches, then logic
dfflibmap -liberty $liberty -dont_use *lpflow*
# area-oriented mapping: every transistor of the sequencer costs time at every
# time point of every converter run
abc -liberty $liberty -dont_use *lpflow* -dont_use *probe* -script {+strash;dc2;dch,-f;amap;topo}
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
opt_clean -purge

stat -liberty $liberty
check -assert
write_verilog -noattr $out/sequencer.v
write_json $out/sequencer.json
