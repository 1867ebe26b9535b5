AMPLE phase settling: settled steering into vmid, then one cathodic and one anodic phase at full scale
.param vdd=3.3 vccd=1.8

.include $ROOT/spice/ample_analog.spice
.option klu

* supplies, reference and mid-rail from the bench
vvdd vdd_src 0 pwl(0 0 10u {vdd})
rvdd vdd_src vdd 0.5
cvdd vdd 0 2n
vvccd vccd_src 0 pwl(0 0 10u {vccd})
rvccd vccd_src vccd 0.5
cvccd vccd 0 2n
vbench bench 0 {vccd}
vvbg vbg_src 0 1.25
rvbg vbg_src vbg 1k
cvbg vbg 0 10p
bmid vmid_src 0 v=v(vdd)/2
rmid vmid_src vmid 10
cmid vmid 0 10n

* electrode
vsense elec eload 0
rseries eload ecap 1k
celec ecap vmid 100n
rshunt ecap vmid 10meg

* sequence as the controller drives it, through kit buffers on the bench rail
vsnk snk_src 0 pwl(0 0 40u 0 40.002u {vccd} 93u {vccd} 93.002u 0)
vsrc src_src 0 pwl(0 0 100u 0 100.002u {vccd} 153u {vccd} 153.002u 0)
vcon con_src 0 pwl(0 0 42u 0 42.002u {vccd} 92u {vccd} 92.002u 0 102u 0 102.002u {vccd} 152u {vccd} 152.002u 0)
vrst rst_src 0 pwl(0 {vccd} 42u {vccd} 42.002u 0 92u 0 92.002u {vccd} 102u {vccd} 102.002u 0 152u 0 152.002u {vccd})
rsnk snk_src snk_drv 50
rsrc src_src src_drv 50
rcon con_src con_drv 50
rrst rst_src rst_drv 50
xbsnk0 snk_drv 0 0 bench bench snk_en0 sky130_fd_sc_hd__buf_2
xbsnk1 snk_drv 0 0 bench bench snk_en1 sky130_fd_sc_hd__buf_2
xbsnk2 snk_drv 0 0 bench bench snk_en2 sky130_fd_sc_hd__buf_2
xbsnk3 snk_drv 0 0 bench bench snk_en3 sky130_fd_sc_hd__buf_2
xbsrc0 src_drv 0 0 bench bench src_en0 sky130_fd_sc_hd__buf_2
xbsrc1 src_drv 0 0 bench bench src_en1 sky130_fd_sc_hd__buf_2
xbsrc2 src_drv 0 0 bench bench src_en2 sky130_fd_sc_hd__buf_2
xbsrc3 src_drv 0 0 bench bench src_en3 sky130_fd_sc_hd__buf_2
xbcon con_drv 0 0 bench bench connect sky130_fd_sc_hd__buf_2
xbrst rst_drv 0 0 bench bench int_rst sky130_fd_sc_hd__buf_2

* static inputs: trim code 32, strobe low, powered up
rtrim0 trim0 0 10k
rtrim1 trim1 0 10k
rtrim2 trim2 0 10k
rtrim3 trim3 0 10k
rtrim4 trim4 0 10k
rtrim5 trim5 bench 10k
rstrobe strobe 0 10k
rpd pd_a 0 10k
xbcomp comp 0 0 bench bench comp_load sky130_fd_sc_hd__buf_1
xbref ref_ok 0 0 bench bench ref_ok_load sky130_fd_sc_hd__buf_1

xdut vdd vccd 0 vbg vmid elec snk_en0 snk_en1 snk_en2 snk_en3 src_en0 src_en1 src_en2 src_en3
+ trim0 trim1 trim2 trim3 trim4 trim5 connect int_rst strobe pd_a comp ref_ok ample_analog

.control
set num_threads=1
save v(con_drv) i(vsense) v(bench)
* the pwl corners set the step at each edge, so the flat parts may take long steps
tran 10n 155u 0 100n
set wr_singlescale
set wr_vecnames
wrdata settle.dat v(con_drv) i(vsense) v(bench)
.endc
.end
