# ============================================================================
# clock_root.tcl  One root buffer on sclk
# ============================================================================
# Sourced by the flow before clock tree synthesis, which builds the trees of
# clk and of the gated clocks but leaves sclk out. A single clkbuf_4 then
# drives the 46 registers and the clock gate on sclk. The tree that the
# synthesis builds for the same sinks, of clkbuf_4 with two delay buffers
# to balance the gated branch, draws about 140 nW at the read rate against
# 70 nW for the one buffer, and a period of 1 us leaves room for the slew
# and skew of one buffer.

insert_buffer -net sclk -buffer_cell sky130_fd_sc_hd__clkbuf_4 \
              -buffer_name sclk_root -net_name sclk_root
