AMPLE controller as kit cells alone, against its RTL in Icarus
.param vdd=3.3 vccd=1.8

.options klu

.include $ROOT/build/gl/ample_ctrl_gl.spice
.include $ROOT/benches/gl_clock.spice

* at ss the flip-flops switch 1.1 to 1.5 ns after the clock edge, beyond the breakpoints of
* the kit-cell benches, and with steps of 0.3 ns there the netlist left its RTL in the pulse.
* these breakpoints, 0.9 to 1.8 ns after every edge, keep it on the RTL at every corner.
vsteps2 steps2 0 pulse(0 1 {0.5u+0.9n} 0.3n 0.3n 0.3n 0.5u)
rsteps2 steps2 0 1k

* steady supplies
vvccd vccd 0 {vccd}
vbench bench 0 {vccd}

* clock and reset through kit buffers, as in the system bench
vclk clk_src 0 pulse(0 {vccd} 0.5u {clkedge} {clkedge} {0.5u-clkedge} 1u)
rclk clk_src clk_drv 50
xbclk clk_drv 0 0 bench bench clk sky130_fd_sc_hd__clkbuf_4
vrst rst_src 0 pwl(0 0 2u 0 2.002u {vccd})
rrst rst_src rst_drv 50
xbrst rst_drv 0 0 bench bench rst_n sky130_fd_sc_hd__buf_2
vstim stim_src 0 pwl(0 0 53.25u 0 53.252u {vccd})
rstim stim_src stim_drv 50
xbstim stim_drv 0 0 bench bench stim sky130_fd_sc_hd__buf_2

* comp low, reference up, amp 15, pw 5, ipg 2
rcomp comp 0 10k
rref ref_ok bench 10k
rpd pd 0 10k
ramp0 amp0 bench 10k
ramp1 amp1 bench 10k
ramp2 amp2 bench 10k
ramp3 amp3 bench 10k
rpw0 pw0 bench 10k
rpw1 pw1 0 10k
rpw2 pw2 bench 10k
rpw3 pw3 0 10k
rpw4 pw4 0 10k
rpw5 pw5 0 10k
rpw6 pw6 0 10k
rpw7 pw7 0 10k
ripg0 ipg0 0 10k
ripg1 ipg1 bench 10k
ripg2 ipg2 0 10k
ripg3 ipg3 0 10k
ripg4 ipg4 0 10k
ripg5 ipg5 0 10k
ripg6 ipg6 0 10k
ripg7 ipg7 0 10k

xctrl vccd 0 clk rst_n pd stim amp0 amp1 amp2 amp3 pw0 pw1 pw2 pw3 pw4 pw5 pw6 pw7
+ ipg0 ipg1 ipg2 ipg3 ipg4 ipg5 ipg6 ipg7 comp ref_ok cal_done busy
+ trim0 trim1 trim2 trim3 trim4 trim5 snk_en0 snk_en1 snk_en2 snk_en3
+ src_en0 src_en1 src_en2 src_en3 connect int_rst strobe pd_a ample_ctrl_gl

.control
set num_threads=1
save v(strobe) v(int_rst) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(cal_done) v(busy)
+ v(connect) v(snk_en0) v(snk_en1) v(snk_en2) v(snk_en3) v(src_en0) v(src_en1) v(src_en2) v(src_en3) v(pd_a)
tran 100n 73u
set wr_singlescale
set wr_vecnames
wrdata ctrl_gl.dat v(strobe) v(int_rst) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(cal_done) v(busy)
+ v(connect) v(snk_en0) v(snk_en1) v(snk_en2) v(snk_en3) v(src_en0) v(src_en1) v(src_en2) v(src_en3) v(pd_a)
.endc
.end
