* seq_demo: the wake-up sequencer co-simulated in ngspice through d_cosim
*
* Run from the project root:
*   make -C rtl cosim && ngspice -b benches/seq_demo.sp
* 4 MHz clock (rising edges at 0.125 us + n x 0.25 us), RST_N released at
* 0.5 us, WAKE high at 2 us, low at 5 us (mid-boost), high again at 8 us and
* low at 25 us; 30 us in all. It prints each output edge, checks it against
* the clock edge at which the state table puts it, and ends with
* "sequence errors: N" (no figure: this deck is not a signoff bench).

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
* the combined library sets scale itself; stated for a reader
.option scale=1e-6
* 27 C, ngspice's default
.param vdd=1.8

.include lib/seq.sp
* run by hand from the project root: the library path relative to it
.param trokel_seq_lib="build/rtl/trokel_seq_cosim.so"

vdd vdd 0 {vdd}

* clock, reset and wake, each through a kit buf_2
xclk clk vdd 0 trokel_clk_src period=250n td=125n
vrst rst_i 0 pwl(0 0 0.5u 0 0.501u {vdd})
xrst rst_i 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2
vwk wake_i 0 pwl(0 0 2u 0 2.001u {vdd} 5u {vdd} 5.001u 0 8u 0 8.001u {vdd} 25u {vdd} 25.001u 0)
xwk wake_i 0 0 vdd vdd wake sky130_fd_sc_hd__buf_2

xseq clk rst_n wake en_bias en_loop preset boost vdd 0 trokel_seq_ams

* each enable drives a kit inverter's input, standing for the analog block's gate
xl1 en_bias 0 0 vdd vdd nb sky130_fd_sc_hd__inv_1
xl2 en_loop 0 0 vdd vdd nl sky130_fd_sc_hd__inv_1
xl3 preset 0 0 vdd vdd np sky130_fd_sc_hd__inv_1
xl4 boost 0 0 vdd vdd no sky130_fd_sc_hd__inv_1

.save v(clk) v(rst_n) v(wake) v(en_bias) v(en_loop) v(preset) v(boost)

.control
set num_threads=1
tran 5n 30u

* expected edges: the state table, clock edges at 0.125 us + n x 0.25 us
*   WAKE up at 2 us: sync edges 2.125, 2.375; bias at 2.625 (4 cycles);
*   boost at 3.625 (24 cycles) would end at 9.625: run
*   WAKE down at 5 us: sync edges 5.125, 5.375; power-down at 5.625
*   WAKE up at 8 us: bias 8.625, boost 9.625, run 15.625
*   WAKE down at 25 us: power-down 25.625
let errors = 0
let tol = 2n
let thr = 0.9

let t = -1
meas tran t when v(en_bias)=thr rise=1
echo "EN_BIAS rise 1: $&t s (expected 2.625 us)"
if abs(t - 2.625u) > tol
  let errors = errors + 1
end
let t = -1
meas tran t when v(en_bias)=thr fall=1
echo "EN_BIAS fall 1: $&t s (expected 5.625 us)"
if abs(t - 5.625u) > tol
  let errors = errors + 1
end
let t = -1
meas tran t when v(en_bias)=thr rise=2
echo "EN_BIAS rise 2: $&t s (expected 8.625 us)"
if abs(t - 8.625u) > tol
  let errors = errors + 1
end
let t = -1
meas tran t when v(en_bias)=thr fall=2
echo "EN_BIAS fall 2: $&t s (expected 25.625 us)"
if abs(t - 25.625u) > tol
  let errors = errors + 1
end

let t = -1
meas tran t when v(preset)=thr rise=1
echo "PRESET rise 1: $&t s (expected 2.625 us)"
if abs(t - 2.625u) > tol
  let errors = errors + 1
end
let t = -1
meas tran t when v(preset)=thr fall=1
echo "PRESET fall 1: $&t s (expected 3.625 us)"
if abs(t - 3.625u) > tol
  let errors = errors + 1
end
let t = -1
meas tran t when v(preset)=thr rise=2
echo "PRESET rise 2: $&t s (expected 8.625 us)"
if abs(t - 8.625u) > tol
  let errors = errors + 1
end
let t = -1
meas tran t when v(preset)=thr fall=2
echo "PRESET fall 2: $&t s (expected 9.625 us)"
if abs(t - 9.625u) > tol
  let errors = errors + 1
end

let t = -1
meas tran t when v(boost)=thr rise=1
echo "BOOST rise 1: $&t s (expected 3.625 us)"
if abs(t - 3.625u) > tol
  let errors = errors + 1
end
let t = -1
meas tran t when v(boost)=thr fall=1
echo "BOOST fall 1: $&t s (expected 5.625 us, WAKE low mid-boost)"
if abs(t - 5.625u) > tol
  let errors = errors + 1
end
let t = -1
meas tran t when v(boost)=thr rise=2
echo "BOOST rise 2: $&t s (expected 9.625 us)"
if abs(t - 9.625u) > tol
  let errors = errors + 1
end
let t = -1
meas tran t when v(boost)=thr fall=2
echo "BOOST fall 2: $&t s (expected 15.625 us, 24 cycles)"
if abs(t - 15.625u) > tol
  let errors = errors + 1
end

let t = -1
meas tran t when v(en_loop)=thr rise=1
echo "EN_LOOP rise 1: $&t s (expected 3.625 us)"
if abs(t - 3.625u) > tol
  let errors = errors + 1
end
let t = -1
meas tran t when v(en_loop)=thr fall=1
echo "EN_LOOP fall 1: $&t s (expected 5.625 us)"
if abs(t - 5.625u) > tol
  let errors = errors + 1
end
let t = -1
meas tran t when v(en_loop)=thr rise=2
echo "EN_LOOP rise 2: $&t s (expected 9.625 us)"
if abs(t - 9.625u) > tol
  let errors = errors + 1
end
let t = -1
meas tran t when v(en_loop)=thr fall=2
echo "EN_LOOP fall 2: $&t s (expected 25.625 us)"
if abs(t - 25.625u) > tol
  let errors = errors + 1
end

* no further edges: the last edge of each output is its second one
let t = -1
meas tran t when v(en_bias)=thr rise=last
if abs(t - 8.625u) > tol
  echo "EN_BIAS: last rise at $&t s, not 8.625 us"
  let errors = errors + 1
end
let t = -1
meas tran t when v(en_bias)=thr fall=last
if abs(t - 25.625u) > tol
  echo "EN_BIAS: last fall at $&t s, not 25.625 us"
  let errors = errors + 1
end
let t = -1
meas tran t when v(preset)=thr rise=last
if abs(t - 8.625u) > tol
  echo "PRESET: last rise at $&t s, not 8.625 us"
  let errors = errors + 1
end
let t = -1
meas tran t when v(preset)=thr fall=last
if abs(t - 9.625u) > tol
  echo "PRESET: last fall at $&t s, not 9.625 us"
  let errors = errors + 1
end
let t = -1
meas tran t when v(boost)=thr rise=last
if abs(t - 9.625u) > tol
  echo "BOOST: last rise at $&t s, not 9.625 us"
  let errors = errors + 1
end
let t = -1
meas tran t when v(boost)=thr fall=last
if abs(t - 15.625u) > tol
  echo "BOOST: last fall at $&t s, not 15.625 us"
  let errors = errors + 1
end
let t = -1
meas tran t when v(en_loop)=thr rise=last
if abs(t - 9.625u) > tol
  echo "EN_LOOP: last rise at $&t s, not 9.625 us"
  let errors = errors + 1
end
let t = -1
meas tran t when v(en_loop)=thr fall=last
if abs(t - 25.625u) > tol
  echo "EN_LOOP: last fall at $&t s, not 25.625 us"
  let errors = errors + 1
end

* output edge speed into the inverter load, first BOOST rise
let t = -1
let t2 = -1
meas tran t when v(boost)=0.18 rise=1
meas tran t2 when v(boost)=1.62 rise=1
let tr = t2 - t
echo "BOOST 10-90% rise time: $&tr s"
if t < 0 | t2 < 0
  let errors = errors + 1
end

echo "sequence errors: $&errors"
.endc

.end
