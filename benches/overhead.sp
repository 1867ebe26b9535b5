AMPLE overhead current: the controller as kit cells, calibration and one pulse at full scale, pw 20, ipg 3
.param vdd=3.3 vccd=1.8

* KLU halves the run time of the 4,000 kit transistors of the controller
.options klu

* most kit transistors sit still between clock edges, and device bypass skips their
* model evaluation there. The power-down bench stays without it, because there it
* raised the leakage at ff by 2.2 nA.
.options bypass=1

.include $ROOT/spice/ample_analog.spice
.include $ROOT/build/gl/ample_ctrl_gl.spice
.include $ROOT/benches/system.spice
.include $ROOT/benches/gl_clock.spice

* cal_done rises at 94.5 us, so the pulse starts 1.5 us after it and the run stops
* 1.5 us after the anodic phase. Phases of 20 cycles: after its first 5 us the
* overhead of a 50-cycle phase stays within 0.06 uA over any 5 us, and the
* post takes the middle 10 us of each phase. A gap of 3 cycles, the shortest
* that delivers its whole anodic charge
.param tstim1=96u tstim2=1 pw=20 ipg=3

* the flip-flops are held in reset until 40 us, so the clock starts three cycles before
* the release and the run takes no short steps at the clock edges before then
.param clk_delay=37u

xctrl vccd 0 clk rst_n pd stim amp0 amp1 amp2 amp3 pw0 pw1 pw2 pw3 pw4 pw5 pw6 pw7
+ ipg0 ipg1 ipg2 ipg3 ipg4 ipg5 ipg6 ipg7 comp ref_ok cal_done busy
+ trim0 trim1 trim2 trim3 trim4 trim5 snk_en0 snk_en1 snk_en2 snk_en3
+ src_en0 src_en1 src_en2 src_en3 connect int_rst strobe pd_a ample_ctrl_gl

.control
set num_threads=1
save v(connect) i(vsense) i(vvdd) i(vvccd) v(bench) v(vccd) v(rst_n) v(cal_done)
+ v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
tran 100n 145u
set wr_singlescale
set wr_vecnames
wrdata overhead.dat v(connect) i(vsense) i(vvdd) i(vvccd) v(bench) v(vccd) v(rst_n) v(cal_done)
+ v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
.endc
.end
