* bench around the whole stimulator: supplies, reference, electrode, clock and control inputs
.param tramp=10u trelease=40u tstim1=110u tstim2=250u pd_on=0 clkedge=2n

* supplies, reference and mid-rail; bench drivers have their own rail
vvdd vdd_src 0 pwl(0 0 {tramp} {vdd})
rvdd vdd_src vdd 0.5
cvdd vdd 0 2n
vvccd vccd_src 0 pwl(0 0 {tramp} {vccd})
rvccd vccd_src vccd 0.5
cvccd vccd 0 2n
vbench bench_src 0 pwl(0 0 {tramp} {vccd})
rbench bench_src bench 0.5
cbench bench 0 2n
vvbg vbg_src 0 1.25
rvbg vbg_src vbg 1k
cvbg vbg 0 10p
bmid vmid_src 0 v=v(vdd)/2
rmid vmid_src vmid 10
cmid vmid 0 10n

* electrode: 1 kOhm and 100 nF shunted by 10 MOhm, returned to vmid
vsense elec eload 0
rseries eload ecap 1k
celec ecap vmid 100n
rshunt ecap vmid 10meg

* clock, reset, stim and pd through kit buffers
vclk clk_src 0 pulse(0 {vccd} 0.5u {clkedge} {clkedge} {0.5u-clkedge} 1u)
rclk clk_src clk_drv 50
xbclk clk_drv 0 0 bench bench clk sky130_fd_sc_hd__clkbuf_4
vrst rst_src 0 pwl(0 0 {trelease} 0 {trelease+2n} {vccd})
rrst rst_src rst_drv 50
xbrst rst_drv 0 0 bench bench rst_n sky130_fd_sc_hd__buf_2
vstim stim_src 0 pwl(0 0 {tstim1} 0 {tstim1+2n} {vccd} {tstim1+3u} {vccd} {tstim1+3u+2n} 0
+ {tstim2} 0 {tstim2+2n} {vccd} {tstim2+3u} {vccd} {tstim2+3u+2n} 0)
rstim stim_src stim_drv 50
xbstim stim_drv 0 0 bench bench stim sky130_fd_sc_hd__buf_2
vpd pd_src 0 {pd_on*vccd}
rpd pd_src pd_drv 50
xbpd pd_drv 0 0 bench bench pd sky130_fd_sc_hd__buf_2

* static settings: amp 15, pw 50, ipg 10
ramp0 amp0 bench 10k
ramp1 amp1 bench 10k
ramp2 amp2 bench 10k
ramp3 amp3 bench 10k
rpw0 pw0 0 10k
rpw1 pw1 bench 10k
rpw2 pw2 0 10k
rpw3 pw3 0 10k
rpw4 pw4 bench 10k
rpw5 pw5 bench 10k
rpw6 pw6 0 10k
rpw7 pw7 0 10k
ripg0 ipg0 0 10k
ripg1 ipg1 bench 10k
ripg2 ipg2 0 10k
ripg3 ipg3 bench 10k
ripg4 ipg4 0 10k
ripg5 ipg5 0 10k
ripg6 ipg6 0 10k
ripg7 ipg7 0 10k

* status outputs each drive one kit input
xbdone cal_done 0 0 bench bench cal_done_load sky130_fd_sc_hd__buf_1
xbbusy busy 0 0 bench bench busy_load sky130_fd_sc_hd__buf_1

xdut vdd vccd 0 vbg vmid elec snk_en0 snk_en1 snk_en2 snk_en3 src_en0 src_en1 src_en2 src_en3
+ trim0 trim1 trim2 trim3 trim4 trim5 connect int_rst strobe pd_a comp ref_ok ample_analog
