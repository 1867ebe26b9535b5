* bench around the whole stimulator: supplies, reference, electrode, clock and control inputs
.param tramp=10u trelease=40u tstim1=110u tstim2=250u pd_on=0 clkedge=2n clk_delay=0
.param vdd_delay=0 vccd_delay=0 pd_start=1 pd_stop=2 amp=15 pw=50 ipg=10

* the stimulator comes first, so that the kit's mismatch draws for it do not depend on the bench's
* own kit cells, and a deck of the stimulator alone at the same seed holds the same devices
xdut vdd vccd 0 vbg vmid elec snk_en0 snk_en1 snk_en2 snk_en3 src_en0 src_en1 src_en2 src_en3
+ trim0 trim1 trim2 trim3 trim4 trim5 connect int_rst strobe pd_a comp ref_ok ample_analog

* supplies, reference and mid-rail; bench drivers have their own rail
vvdd vdd_src 0 pwl(0 0 {tramp} {vdd}) td={vdd_delay}
rvdd vdd_src vdd 0.5
cvdd vdd 0 2n
vvccd vccd_src 0 pwl(0 0 {tramp} {vccd}) td={vccd_delay}
rvccd vccd_src vccd 0.5
cvccd vccd 0 2n
vbench bench_src 0 pwl(0 0 {tramp} {vccd}) td={vccd_delay}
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
vclk clk_src 0 pulse(0 {vccd} {0.5u+clk_delay} {clkedge} {clkedge} {0.5u-clkedge} 1u)
rclk clk_src clk_drv 50
xbclk clk_drv 0 0 bench bench clk sky130_fd_sc_hd__clkbuf_4
vrst rst_src 0 pwl(0 0 {trelease} 0 {trelease+2n} {vccd})
rrst rst_src rst_drv 50
xbrst rst_drv 0 0 bench bench rst_n sky130_fd_sc_hd__buf_2
vstim stim_src 0 pwl(0 0 {tstim1} 0 {tstim1+2n} {vccd} {tstim1+3u} {vccd} {tstim1+3u+2n} 0
+ {tstim2} 0 {tstim2+2n} {vccd} {tstim2+3u} {vccd} {tstim2+3u+2n} 0)
rstim stim_src stim_drv 50
xbstim stim_drv 0 0 bench bench stim sky130_fd_sc_hd__buf_2
vpd pd_src 0 pwl(0 {pd_on*vccd} {pd_start} {pd_on*vccd} {pd_start+2n} {vccd} {pd_stop} {vccd} {pd_stop+2n} {pd_on*vccd})
rpd pd_src pd_drv 50
xbpd pd_drv 0 0 bench bench pd sky130_fd_sc_hd__buf_2

* static settings through 10k, one bit each (amp 15, pw 50, ipg 10 unless overridden)
* a B source pastes a braced expression in as bare text, so each bit sits in parentheses
bamp0 amp0_src 0 v=v(bench)*({floor(amp/1)-2*floor(amp/2)})
ramp0 amp0_src amp0 10k
bamp1 amp1_src 0 v=v(bench)*({floor(amp/2)-2*floor(amp/4)})
ramp1 amp1_src amp1 10k
bamp2 amp2_src 0 v=v(bench)*({floor(amp/4)-2*floor(amp/8)})
ramp2 amp2_src amp2 10k
bamp3 amp3_src 0 v=v(bench)*({floor(amp/8)-2*floor(amp/16)})
ramp3 amp3_src amp3 10k
bpw0 pw0_src 0 v=v(bench)*({floor(pw/1)-2*floor(pw/2)})
rpw0 pw0_src pw0 10k
bpw1 pw1_src 0 v=v(bench)*({floor(pw/2)-2*floor(pw/4)})
rpw1 pw1_src pw1 10k
bpw2 pw2_src 0 v=v(bench)*({floor(pw/4)-2*floor(pw/8)})
rpw2 pw2_src pw2 10k
bpw3 pw3_src 0 v=v(bench)*({floor(pw/8)-2*floor(pw/16)})
rpw3 pw3_src pw3 10k
bpw4 pw4_src 0 v=v(bench)*({floor(pw/16)-2*floor(pw/32)})
rpw4 pw4_src pw4 10k
bpw5 pw5_src 0 v=v(bench)*({floor(pw/32)-2*floor(pw/64)})
rpw5 pw5_src pw5 10k
bpw6 pw6_src 0 v=v(bench)*({floor(pw/64)-2*floor(pw/128)})
rpw6 pw6_src pw6 10k
bpw7 pw7_src 0 v=v(bench)*({floor(pw/128)-2*floor(pw/256)})
rpw7 pw7_src pw7 10k
bipg0 ipg0_src 0 v=v(bench)*({floor(ipg/1)-2*floor(ipg/2)})
ripg0 ipg0_src ipg0 10k
bipg1 ipg1_src 0 v=v(bench)*({floor(ipg/2)-2*floor(ipg/4)})
ripg1 ipg1_src ipg1 10k
bipg2 ipg2_src 0 v=v(bench)*({floor(ipg/4)-2*floor(ipg/8)})
ripg2 ipg2_src ipg2 10k
bipg3 ipg3_src 0 v=v(bench)*({floor(ipg/8)-2*floor(ipg/16)})
ripg3 ipg3_src ipg3 10k
bipg4 ipg4_src 0 v=v(bench)*({floor(ipg/16)-2*floor(ipg/32)})
ripg4 ipg4_src ipg4 10k
bipg5 ipg5_src 0 v=v(bench)*({floor(ipg/32)-2*floor(ipg/64)})
ripg5 ipg5_src ipg5 10k
bipg6 ipg6_src 0 v=v(bench)*({floor(ipg/64)-2*floor(ipg/128)})
ripg6 ipg6_src ipg6 10k
bipg7 ipg7_src 0 v=v(bench)*({floor(ipg/128)-2*floor(ipg/256)})
ripg7 ipg7_src ipg7 10k

* status outputs each drive one kit input
xbdone cal_done 0 0 bench bench cal_done_load sky130_fd_sc_hd__buf_1
xbbusy busy 0 0 bench bench busy_load sky130_fd_sc_hd__buf_1
