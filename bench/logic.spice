* ============================================================================
* logic.spice  Clock, reset and calibration logic in d_cosim
* ============================================================================
* The logic is the Verilator library that make builds from rtl/. A deck
* that includes this file sets treset and clock_pulses.
.include clock.spice

* ---------------------------------------------------------------------------
* Calibration logic
* ---------------------------------------------------------------------------
.model wta_cal_logic d_cosim simulation="$ROOT/build/wta_cal_cosim.so"

acal [rst_d clk_d w15 w14 w13 w12 w11 w10 w9 w8 w7 w6 w5 w4 w3 w2 w1 w0]
+ [done_d c3 c2 c1 c0] wta_cal_logic
abridge_out [done_d c3 c2 c1 c0] [done code_src3 code_src2 code_src1
+ code_src0] to_analog
rcode0   code_src0  code0  1k
rcode1   code_src1  code1  1k
rcode2   code_src2  code2  1k
rcode3   code_src3  code3  1k
