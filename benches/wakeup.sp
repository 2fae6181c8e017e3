* wakeup: from power-down, WAKE rises wake_ns after t = 2 us (a zero crossing
* of the tone; the clock's first edge follows at 2.125 us); the sequencer
* (rtl/trokel_seq.sv through Verilator and d_cosim, outputs through kit
* buf_2 cells) stages bias and preset, the boosted
* release and the run. Input 10 dB above the knee throughout; a 60 us record,
* so the final value (each polarity's peaks, 50-60 us after WAKE) is taken
* once the offset loop has settled. t_us = time from WAKE until both
* polarities last enter +-2 dB of their own final (measure/settle.py; refused
* while a final still moves, or unless the output starts at least 10 dB
* below final); late_db = the largest distance of either polarity from its
* final, 10 us after WAKE and later. The event is read from the wake vector.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.option scale=1e-6
.include benches/lib/cells.sp
.include benches/lib/harness.sp
.include benches/lib/seq.sp
* the clock stops after 72 cycles (18.1 us), 8 us after the sequencer holds
* its run state: on the bench's ideal supplies its later edges move no node
* of the macro, and they took 37 % of a run's time
xclk clk vddm 0 trokel_clk_src period=250n td=125n np=72
.param wake_ns=0
VWAKE wake 0 pwl(0 0 {2u+wake_ns*1n} 0 {2.002u+wake_ns*1n} {vdd})
VRSTN rstn 0 pwl(0 0 0.3u 0 0.302u {vdd})
xseq clk rstn wake enb enl pre bst vddm 0 trokel_seq_ams
VAMP amp 0 3.1623u
.save i(v.xf.vsp) i(v.xf.vsn) v(xdut.vint) v(enb) v(enl) v(pre) v(bst) v(wake)
.control
set num_threads=1
tran 10n 62u
let iout = (i(v.xf.vsp) - i(v.xf.vsn))/2
let vint = v(xdut.vint)
let en_bias = v(enb)
let boost = v(bst)
let wake = v(wake)
write wakeup.raw iout vint en_bias boost wake
.endc
.end
