AMPLE calibration part of the full loop, until cal_done
.param vdd=3.3 vccd=1.8

.include $ROOT/spice/ample_analog.spice
.include $ROOT/spice/ample_ctrl_cosim.spice
.include $ROOT/benches/system.spice
.param tstim1=1 tstim2=2
.option klu

xctrl vccd 0 clk rst_n pd stim amp0 amp1 amp2 amp3 pw0 pw1 pw2 pw3 pw4 pw5 pw6 pw7
+ ipg0 ipg1 ipg2 ipg3 ipg4 ipg5 ipg6 ipg7 comp ref_ok cal_done busy
+ trim0 trim1 trim2 trim3 trim4 trim5 snk_en0 snk_en1 snk_en2 snk_en3
+ src_en0 src_en1 src_en2 src_en3 connect int_rst strobe pd_a ample_ctrl_cosim

.control
set num_threads=1
* ngspice drops trtol from 7 to 1 in a deck with XSPICE devices unless xtrtol is set, and then
* rejects three times as many steps
set xtrtol=7
save v(cal_done) v(rst_n) v(vccd) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
tran 20n 100u 0 100n
set wr_singlescale
set wr_vecnames
wrdata cal_loop.dat v(cal_done) v(rst_n) v(vccd) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
.endc
.end
