* Power-down supply current by block and device
.include ../netlist/wakeref.spice

* Supply and pins, code 16, PD as in the iq bench
Vdd vdd 0 {vdd}
Vpd pd_drive 0 pwl(0 {vdd} 2u {vdd} 2.01u 0 40u 0 40.01u {vdd})
Rpd pd_drive pd 1k
Vtrim vdd t4_high 0
Rt4 t4 t4_high 1k
Rt3 t3 0 1k
Rt2 t2 0 1k
Rt1 t1 0 1k
Rt0 t0 0 1k
Cload vref 0 2p

* The macro wired as at the top, with a probe in the VDD pin of each block
Vmirror vdd vdd_mirror 0
Vota vdd vdd_ota 0
Vstartup vdd vdd_startup 0
Vladder vdd vdd_ladder 0
Xqarray a eb 0 qarray
Xbgres a b eb 0 bgres
Xmirror g a b top probe ib pdb pdbuf vdd_mirror 0 mirror
Xota b a g vbp pd pdb pdbuf vdd_ota 0 ota
Xotabias vbp ib pdb 0 otabias
Xladder top vref pd t0 t1 t2 t3 t4 vdd_ladder 0 ladder
Xstartup a b g probe vbp ib pd pdb pdbuf vdd_startup 0 startup

.control
set num_threads=1
tran 20n 80u

* Supply current of each block, averaged as in the iq bench
meas tran idd_off avg i(vdd) from=70u to=80u
meas tran i_mirror avg i(vmirror) from=70u to=80u
meas tran i_ota avg i(vota) from=70u to=80u
meas tran i_startup avg i(vstartup) from=70u to=80u
meas tran i_ladder avg i(vladder) from=70u to=80u
meas tran i_trim avg i(vtrim) from=70u to=80u
let pd_na = -idd_off*1e9
let mirror_na = i_mirror*1e9
let ota_na = i_ota*1e9
let startup_na = i_startup*1e9
let ladder_na = i_ladder*1e9
let trim_pin_na = i_trim*1e9
print pd_na mirror_na ota_na startup_na ladder_na trim_pin_na

* Drain current of each pfet on VDD or VDDA at the end of the run
let mirror_ma1_na = abs(@m.xmirror.xma1.msky130_fd_pr__pfet_01v8_lvt[id])*1e9
let mirror_ma2_na = abs(@m.xmirror.xma2.msky130_fd_pr__pfet_01v8_lvt[id])*1e9
let mirror_mb1_na = abs(@m.xmirror.xmb1.msky130_fd_pr__pfet_01v8_lvt[id])*1e9
let mirror_mb2_na = abs(@m.xmirror.xmb2.msky130_fd_pr__pfet_01v8_lvt[id])*1e9
let mirror_mo1_na = abs(@m.xmirror.xmo1.msky130_fd_pr__pfet_01v8_lvt[id])*1e9
let mirror_mo2_na = abs(@m.xmirror.xmo2.msky130_fd_pr__pfet_01v8_lvt[id])*1e9
let mirror_mp_na = abs(@m.xmirror.xmp.msky130_fd_pr__pfet_01v8_lvt[id])*1e9
let mirror_mt_na = abs(@m.xmirror.xmt.msky130_fd_pr__pfet_01v8_lvt[id])*1e9
let mirror_mpd_na = abs(@m.xmirror.xmpd.msky130_fd_pr__pfet_01v8[id])*1e9
let ota_mp11_na = abs(@m.xota.xmp11.msky130_fd_pr__pfet_01v8_lvt[id])*1e9
let ota_mp7_na = abs(@m.xota.xmp7.msky130_fd_pr__pfet_01v8_lvt[id])*1e9
let ota_mpd2_na = abs(@m.xota.xmpd2.msky130_fd_pr__pfet_01v8[id])*1e9
let startup_mc0_na = abs(@m.xstartup.xmc0.msky130_fd_pr__pfet_01v8_lvt[id])*1e9
let startup_mi1_na = abs(@m.xstartup.xmi1.msky130_fd_pr__pfet_01v8[id])*1e9
print mirror_ma1_na mirror_ma2_na mirror_mb1_na mirror_mb2_na mirror_mo1_na mirror_mo2_na mirror_mp_na mirror_mt_na mirror_mpd_na
print ota_mp11_na ota_mp7_na ota_mpd2_na startup_mc0_na startup_mi1_na

* Where the pull-ups of VBP and G send their current
let otabias_mb2_na = abs(@m.xotabias.xmb2a.msky130_fd_pr__nfet_01v8[id])*1e9
let otabias_msw_na = abs(@m.xotabias.xmsw.msky130_fd_pr__nfet_01v8[id])*1e9
let ota_mn6_na = abs(@m.xota.xmn6.msky130_fd_pr__nfet_01v8_lvt[id])*1e9
let startup_mk3_na = abs(@m.xstartup.xmk3.msky130_fd_pr__nfet_01v8[id])*1e9
print otabias_mb2_na otabias_msw_na ota_mn6_na startup_mk3_na
.endc
.end
