AMPLE reference start-up on a 10 us and a 1 ms supply ramp
.param vdd=3.3 vccd=1.8
.param ramp=10u

.include $ROOT/spice/ample_ref.spice
.option klu

* supplies: vdd ramps, vccd is already up
vvdd vdd_src 0 pwl(0 0 {ramp} {vdd})
rvdd vdd_src vdd 0.5
cvdd vdd 0 1n
vvccd vccd 0 {vccd}
vvbg vbg_src 0 1.25
rvbg vbg_src vbg 1k
cvbg vbg 0 10p

* power-down released, through the level shifter's output resistance
rpd pd_a 0 10k
rpdb pd_ab vdd 10k

xref vdd vccd 0 vbg pd_a pd_ab iref ref_ok ref_okh ample_ref

* the output core as the reference's next stage, behind an ammeter
vsense iref iref_load 0
.include $ROOT/benches/core_load.spice
cwire iref 0 0.2p
xload ref_ok 0 0 vccd vccd ref_ok_load sky130_fd_sc_hd__inv_1

.save i(vsense)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* 10 us ramp, 100 us after it
tran 2n 110u 0 10n
wrdata fast.dat i(vsense)

* 1 ms ramp, 100 us after it
alterparam ramp=1m
reset
tran 20n 1.1m 0 500n
wrdata slow.dat i(vsense)
.endc
.end
