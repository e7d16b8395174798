* Reference loop gain, broken at the amplifier output
.include ../netlist/wakeref.spice

* Supply and pins, PD low, code 16
Vdd vdd 0 {vdd}
Rpd pd 0 1k
Rt4 t4 vdd 1k
Rt3 t3 0 1k
Rt2 t2 0 1k
Rt1 t1 0 1k
Rt0 t0 0 1k
Cload vref 0 2p

* The macro wired as at the top, with G split at the amplifier output
Xqarray a eb 0 qarray
Xbgres a b eb 0 bgres
Xmirror g a b top probe ib pdb pdbuf vdd 0 mirror
Xota b a go vbp pd pdb pdbuf vdd 0 ota
Xotabias vbp ib pdb 0 otabias
Xladder top vref pd t0 t1 t2 t3 t4 vdd 0 ladder
Xstartup a b g probe vbp ib pd pdb pdbuf vdd 0 startup

* Double injection, voltage in series and current into the mirror side
Vinj g go dc 0 ac 1
Iinj 0 g dc 0 ac 0

.nodeset v(g)=0.7 v(go)=0.7 v(a)=0.7 v(b)=0.7

.control
set num_threads=1
op
let vref_op = v(vref)
print vref_op
if abs(vref_op - 0.6) < 0.05
  ac dec 20 10 100meg
  alter @vinj[acmag]=0
  alter @iinj[acmag]=1
  ac dec 20 10 100meg
  let tv = -ac1.v(go)/ac1.v(g)
  let ti = -ac2.i(vinj)/(1 - ac2.i(vinj))
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  * return ratio and closed-loop impedance at G, for the pole and zero table (make poles)
  wrdata loop_gain.txt loop
  wrdata closed_g.txt ac2.v(g)
  * Take the sign from the voltage injection alone. The gates on G draw no DC current, so the
  * combined ratio at 10 Hz is set by nA leakage of the start-up sink on G and its sign means nothing.
  let return_sign = real(tv[0])/abs(real(tv[0]))
  let dc_return_db = loop_db[0]
  print return_sign dc_return_db
  meas ac ugf_hz when loop_db=0
  meas ac phase_at_ugf find loop_deg when loop_db=0
  let pm_deg = 180 + phase_at_ugf
  print pm_deg
else
  echo "operating point VREF out of the 0.6 V +- 50 mV window, no figure"
end
.endc
.end
