* ============================================================================
* clock.spice  Clock, reset and the winners' logic bridges
* ============================================================================
* A deck that includes this file sets treset and clock_pulses, and places
* a d_cosim instance on the digital nodes rst_d, clk_d and w0 to w15.

* ---------------------------------------------------------------------------
* Clock and reset through 1 kOhm, 100 ns edges
* ---------------------------------------------------------------------------
* The clock stops after clock_pulses cycles because an idle 10 kHz clock
* still costs the simulator 15 to 20 time points an edge.
vclock   clock_src  0  pulse(0 {vdd} 250u 100n 100n 49.9u 100u {clock_pulses})
rclock   clock_src  clk  1k
vreset   reset_src  0  pwl(0 0 {treset} 0 {treset+1u} {vdd})
rreset   reset_src  rst_n  1k

* ---------------------------------------------------------------------------
* Bridges
* ---------------------------------------------------------------------------
.model to_logic adc_bridge (in_low={0.45*vdd} in_high={0.55*vdd})
.model to_analog dac_bridge (out_low=0 out_high={vdd} t_rise=100n t_fall=100n)
abridge_in [rst_n clk win15 win14 win13 win12 win11 win10 win9 win8 win7 win6
+ win5 win4 win3 win2 win1 win0] [rst_d clk_d w15 w14 w13 w12 w11 w10 w9 w8
+ w7 w6 w5 w4 w3 w2 w1 w0] to_logic
