AMPLE power-down current: pd held high from power-up, clock running, controller as kit cells
.param vdd=3.3 vccd=1.8

* KLU halves the run time of the 4,000 kit transistors of the controller
.options klu

.include $ROOT/spice/ample_analog.spice
.include $ROOT/build/gl/ample_ctrl_gl.spice
.include $ROOT/benches/system.spice
.include $ROOT/benches/gl_clock.spice
.param pd_on=1 trelease=20u tstim1=1 tstim2=2

xctrl vccd 0 clk rst_n pd stim amp0 amp1 amp2 amp3 pw0 pw1 pw2 pw3 pw4 pw5 pw6 pw7
+ ipg0 ipg1 ipg2 ipg3 ipg4 ipg5 ipg6 ipg7 comp ref_ok cal_done busy
+ trim0 trim1 trim2 trim3 trim4 trim5 snk_en0 snk_en1 snk_en2 snk_en3
+ src_en0 src_en1 src_en2 src_en3 connect int_rst strobe pd_a ample_ctrl_gl

.control
set num_threads=1
save v(pd_a) v(rst_n) i(vvdd) i(vvccd) v(bench)
* the figure's window ends 30 us after pd_a rises at 23.5 us
tran 100n 55u
set wr_singlescale
set wr_vecnames
wrdata powerdown.dat v(pd_a) v(rst_n) i(vvdd) i(vvccd) v(bench)
.endc
.end
