AMPLE reference power-down current and restart
.param vdd=3.3 vccd=1.8

.include $ROOT/spice/ample_ref.spice

vvdd vdd 0 {vdd}
vvccd vccd 0 {vccd}
vvbg vbg_src 0 1.25
rvbg vbg_src vbg 1k
cvbg vbg 0 10p

* pd_a high from 30 us to 130 us, 5 ns edges, through the level shifter's output resistance
vpd pd_src 0 pwl(0 0 30u 0 30.005u {vdd} 130u {vdd} 130.005u 0)
vpdb pdb_src 0 pwl(0 {vdd} 30u {vdd} 30.005u 0 130u 0 130.005u {vdd})
rpd pd_src pd_a 1k
rpdb pdb_src pd_ab 1k

xref vdd vccd 0 vbg pd_a pd_ab iref ref_ok ref_okh ample_ref

vsense iref sink 0
xsink1 sink sink 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink2 sink sink 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink3 sink sink 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwire iref 0 0.2p
xload ref_ok 0 0 vccd vccd ref_ok_load sky130_fd_sc_hd__inv_1

.save i(vsense) i(vvdd) i(vvccd) v(vccd) v(ref_ok)

.control
set num_threads=1
tran 2n 230u 0 20n

* power-down current of the reference alone (the load inverter draws from vccd too)
meas tran idd_pd avg i(vvdd) from=100u to=125u
meas tran idd_on avg i(vvdd) from=20u to=29u
let pd_na = -idd_pd*1e9
let on_ua = -idd_on*1e6
echo "pd_na = $&pd_na"
echo "on_ua = $&on_ua"

* restart after pd_a falls at 130 us
let iu = i(vsense)*1e6
meas tran final_ua avg iu from=220u to=230u
let outside = abs(iu - final_ua) gt 0.01*final_ua
let restart_us = max(0, vecmax(time*outside) - 130u)*1e6
echo "restart_us = $&restart_us"
let window = (time gt 31u) and (time lt 130u)
let ok_in_pd = vecmax(v(ref_ok)*window)
echo "ok_pd_v = $&ok_in_pd"
let ok_low = v(ref_ok) lt mean(v(vccd))/2
if ok_low[length(time) - 1] = 0
  let ok_restart_us = (vecmax(time*ok_low) - 130u)*1e6
  echo "ok_restart_us = $&ok_restart_us"
end
.endc
.end
