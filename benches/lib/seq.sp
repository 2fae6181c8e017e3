* benches/lib/seq.sp: the wake-up sequencer in the analog world.
*
* trokel_seq_ams: rtl/trokel_seq.sv, compiled by Verilator (make -C rtl cosim)
* and run by XSPICE d_cosim. Inputs pass a kit buffer and a threshold bridge;
* each output leaves through a dac bridge into a kit buf_2 at transistor level,
* powered from VDD/VSS, so the analog blocks see real edges and drive.
*
* The library is named by the string parameter trokel_seq_lib. ngspice lowers
* the case of any path in the netlist, so a project root with capitals could
* not be named; the library is given by its bare name and the dynamic loader
* finds it through LD_LIBRARY_PATH, which the Makefile sets to build/rtl
* (make test, make agc; by hand: LD_LIBRARY_PATH=$PWD/build/rtl signoff sim ...).
* A deck run by hand from the project root may override it after its .include:
*   .param trokel_seq_lib="build/rtl/trokel_seq_cosim.so"
*
* Needs .param vdd (signoff sets it; a deck run by hand sets it itself) and the
* kit's standard cells at transistor level, included below.

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param trokel_seq_lib="trokel_seq_cosim.so"

.subckt trokel_seq_ams CLK_A RST_N_A WAKE_A EN_BIAS EN_LOOP PRESET BOOST VDD VSS
* input receivers: a kit buffer on each pin loads the driver with a real gate
xiw WAKE_A VSS VSS VDD VDD wake_r sky130_fd_sc_hd__buf_1
xir RST_N_A VSS VSS VDD VDD rstn_r sky130_fd_sc_hd__buf_1
xic CLK_A VSS VSS VDD VDD clk_r sky130_fd_sc_hd__buf_1
* threshold at half supply on the receivers' rail-to-rail outputs; 10 ps
* stands for the crossing itself, the receiver's delay is in its transistors
aadc [%vd(wake_r VSS) %vd(rstn_r VSS) %vd(clk_r VSS)] [wake_d rstn_d clk_d] trokel_seq_adc
.model trokel_seq_adc adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
+ rise_delay=10p fall_delay=10p
* the sequencer; din = {WAKE, RST_N, CLK} and dout = {BOOST, PRESET, EN_LOOP,
* EN_BIAS}, most significant bit first (rtl/trokel_seq_cosim.sv).
* delay 300 ps: clock-to-Q of the kit's dfrtp_1 at tt under a light load
aseq [wake_d rstn_d clk_d] [boost_d preset_d en_loop_d en_bias_d] trokel_seq_dut
.model trokel_seq_dut d_cosim simulation={trokel_seq_lib} delay=300p
* the flops' output stage: 100 ps edges into the output buffers' inputs
adac [en_bias_d en_loop_d preset_d boost_d]
+ [%vd(en_bias_i VSS) %vd(en_loop_i VSS) %vd(preset_i VSS) %vd(boost_i VSS)] trokel_seq_dac
.model trokel_seq_dac dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ input_load=1f t_rise=100p t_fall=100p
* output drivers, kit buf_2; ports in the kit's order: A VGND VNB VPB VPWR X
xob en_bias_i VSS VSS VDD VDD EN_BIAS sky130_fd_sc_hd__buf_2
xol en_loop_i VSS VSS VDD VDD EN_LOOP sky130_fd_sc_hd__buf_2
xop preset_i VSS VSS VDD VDD PRESET sky130_fd_sc_hd__buf_2
xoo boost_i VSS VSS VDD VDD BOOST sky130_fd_sc_hd__buf_2
.ends trokel_seq_ams

* trokel_clk_src: a bench clock with kit-cell edges, a pulse source through a
* kit buf_2 on VDD/VSS. period 250 ns is 4 MHz; td delays the first rising edge.
* The pulse's 1 ns edges are sharpened by the buffer's two stages. np pulses,
* then low (0: no end).
.subckt trokel_clk_src CLK VDD VSS params: period=250n td=0 np=0
vck clk_i VSS pulse(0 {vdd} {td} 1n 1n {0.5*period-1n} {period} {np})
xck clk_i VSS VSS VDD VDD CLK sky130_fd_sc_hd__buf_2
.ends trokel_clk_src
