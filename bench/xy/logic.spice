* ============================================================================
* logic.spice  Clocks, reset, read-out host and detector logic in d_cosim
* ============================================================================
* A deck that includes this file sets treset, clock_pulses, tread_first and
* tread_last. The logic is the Verilator library that make builds from the
* detector's logic and the read-out chain of bench/xy/xy_chain_cosim.sv.

* ---------------------------------------------------------------------------
* Calibration clock and reset through 1 kOhm, 100 ns edges
* ---------------------------------------------------------------------------
* The clock stops after clock_pulses cycles because an idle 10 kHz clock
* still costs the simulator 15 to 20 time points an edge.
vclock   clock_src  0  pulse(0 {vdd} 250u 100n 100n 49.9u 100u {clock_pulses})
rclock   clock_src  clk  1k
vreset   reset_src  0  pwl(0 0 {treset} 0 {treset+1u} {vdd})
rreset   reset_src  rst_n  1k

* ---------------------------------------------------------------------------
* Read-out host: two reads of a chain of three detectors
* ---------------------------------------------------------------------------
* sclk runs at 1 MHz during a read only: 3 edges with load high, then 126
* edges for three 42-bit frames, and one spare. load rises half a period
* before the first edge and falls with the third edge's falling half.
* The two bursts are two sources in series, each at 0 V while idle. Edges
* of 100 ns keep the time points of a read low, because every source
* corner is a breakpoint at which the whole detector is solved.
.param sclk_period=1u sclk_edges=130
vsclk_first  sclk_mid  0         pulse(0 {vdd} {tread_first+0.5*sclk_period} 100n 100n
+ {0.5*sclk_period-100n} {sclk_period} {sclk_edges})
vsclk_last   sclk_src  sclk_mid  pulse(0 {vdd} {tread_last+0.5*sclk_period} 100n 100n
+ {0.5*sclk_period-100n} {sclk_period} {sclk_edges})
rsclk        sclk_src  sclk      1k
vload    load_src  0  pwl(0 0 {tread_first} 0 {tread_first+20n} {vdd}
+ {tread_first+3*sclk_period} {vdd} {tread_first+3*sclk_period+20n} 0
+ {tread_last} 0 {tread_last+20n} {vdd} {tread_last+3*sclk_period} {vdd}
+ {tread_last+3*sclk_period+20n} 0)
rload    load_src  load  1k

* ---------------------------------------------------------------------------
* Bridges
* ---------------------------------------------------------------------------
.model to_logic adc_bridge (in_low={0.45*vdd} in_high={0.55*vdd})
.model to_analog dac_bridge (out_low=0 out_high={vdd} t_rise=100n t_fall=100n)
.model to_host dac_bridge (out_low=0 out_high={vdd} t_rise=100n t_fall=100n)
abridge_in [rst_n clk sclk load win_x15 win_x14 win_x13 win_x12 win_x11
+ win_x10 win_x9 win_x8 win_x7 win_x6 win_x5 win_x4 win_x3 win_x2 win_x1
+ win_x0 win_y15 win_y14 win_y13 win_y12 win_y11 win_y10 win_y9 win_y8 win_y7
+ win_y6 win_y5 win_y4 win_y3 win_y2 win_y1 win_y0]
+ [rst_d clk_d sclk_d load_d wx15 wx14 wx13 wx12 wx11 wx10 wx9 wx8 wx7 wx6 wx5
+ wx4 wx3 wx2 wx1 wx0 wy15 wy14 wy13 wy12 wy11 wy10 wy9 wy8 wy7 wy6 wy5 wy4
+ wy3 wy2 wy1 wy0] to_logic

* ---------------------------------------------------------------------------
* Detector logic and the chain
* ---------------------------------------------------------------------------
.model xy_chain_logic d_cosim simulation="$ROOT/build/xy_chain_cosim.so"

alogic [rst_d clk_d sclk_d load_d wx15 wx14 wx13 wx12 wx11 wx10 wx9 wx8 wx7
+ wx6 wx5 wx4 wx3 wx2 wx1 wx0 wy15 wy14 wy13 wy12 wy11 wy10 wy9 wy8 wy7 wy6
+ wy5 wy4 wy3 wy2 wy1 wy0]
+ [done_d done_x_d done_y_d sdo_d cx3 cx2 cx1 cx0 cy3 cy2 cy1 cy0] xy_chain_logic
abridge_out [done_d done_x_d done_y_d cx3 cx2 cx1 cx0 cy3 cy2 cy1 cy0]
+ [done done_x done_y code_src_x3 code_src_x2 code_src_x1 code_src_x0
+ code_src_y3 code_src_y2 code_src_y1 code_src_y0] to_analog
abridge_sdo [sdo_d] [sdo] to_host
rcode_x0  code_src_x0  code_x0  1k
rcode_x1  code_src_x1  code_x1  1k
rcode_x2  code_src_x2  code_x2  1k
rcode_x3  code_src_x3  code_x3  1k
rcode_y0  code_src_y0  code_y0  1k
rcode_y1  code_src_y1  code_y1  1k
rcode_y2  code_src_y2  code_y2  1k
rcode_y3  code_src_y3  code_y3  1k
