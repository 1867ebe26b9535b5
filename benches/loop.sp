AMPLE reference loop gain, broken at fb by double injection
.param vdd=3.3 vccd=1.8

* supplies and reference
vvdd vdd 0 {vdd}
vvccd vccd 0 {vccd}
vvbg vbg_src 0 1.25
rvbg vbg_src vbg 1k
cvbg vbg 0 10p

* power-down released, through the level shifter's output resistance
rpd pd_a 0 10k
rpdb pd_ab vdd 10k

xbias vdd 0 vbg pd_a pd_ab vbn ample_bias
xamp vdd 0 vbg fbi vbn vcas pd_ab vgp rtop ample_erramp
xcopy vdd vccd 0 vbg vbn vgp pd_a rtop fb vcas iref ref_ok ref_okh ample_iref

* the output core as the reference's next stage
vload iref iref_load 0
.include $ROOT/benches/core_load.spice
cwire iref 0 0.2p
xload ref_ok 0 0 vccd vccd ref_ok_load sky130_fd_sc_hd__inv_1

* voltage probe and current injection at fb, so both sides keep their own loading
vinj fbi fb dc 0 ac 1
iinj 0 fbi dc 0 ac 0

.control
set num_threads=1

* voltage injection, then current injection (Middlebrook)
ac dec 50 1 100meg
let tv = -v(fb)/v(fbi)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 50 1 100meg
let iy = i(vinj)
let ti = iy/(1 - iy)
let tl = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let mag = db(tl)
let phase = 180/pi*cph(tl)
set wr_singlescale
set wr_vecnames
wrdata loop.dat mag phase
.endc
.end
