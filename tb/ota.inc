* ota: both integrators held in PH1 and in PH2: OTA gain, differential and common-mode loop
* margins, and int1's OTA current; the deck sets slow and tstep
.include ip/phasmid_bias.spice
.include ip/phasmid_int1.spice
.include ip/phasmid_int2.spice

* supplies, references and bias
Vdd vdds 0 {vdd}
Rdd vdds vdd 0.5
Vdd1 vdd1s 0 {vdd}
Rdd1 vdd1s vdd1 0.5
Vrp vrps 0 {vrefp}
Rrp vrps vrefp 10
Vrn vrns 0 {vrefn}
Rrn vrns vrefn 10
Vcm vcms 0 {(vrefp+vrefn)/2}
Rcm vcms vcmo 10
Ib vdd ib 10u
Vslow slow 0 {slow}
Xb vdd 0 ib slow vbn vbnc vbp vbpc vbcm phasmid_bias

* The held bootstrap switches and the CMFB leave floating nodes: give every node 1 TOhm.
.option rshunt=1e12

* static phases: a = held in PH1, b = held in PH2
Vhi hi 0 {vdd}
Vlo lo 0 0
Rhi hi ph 50
Rlo lo pl 50

* inputs at 0.8 V, code 3
Vu u 0 0.8
Rup u up 50
Run u un 50

* integrators; int1 held in PH2 has its own supply
X1a vdd 0 up un vrefp vrefn vrefn vcmo ph ph pl pl ph ph ph pl pl pl pl o1ap o1an f1ap f1an m1a c1a g1ap g1an
+ vbn vbnc vbp vbpc vbcm phasmid_int1
X1b vdd1 0 up un vrefp vrefn vrefn vcmo pl pl ph ph ph ph ph pl pl pl pl o1bp o1bn f1bp f1bn m1b c1b g1bp g1bn
+ vbn vbnc vbp vbpc vbcm phasmid_int1
X2a vdd 0 up un vrefn vcmo ph ph pl pl o2ap o2an f2ap f2an m2a c2a g2ap g2an vbn vbnc vbp vbpc vbcm phasmid_int2
X2b vdd 0 up un vrefn vcmo pl pl ph ph o2bp o2bn f2bp f2bn m2b c2b g2bp g2bn vbn vbnc vbp vbpc vbcm phasmid_int2

* next stages: int2 and the summing caps on int1 in PH1, the summing cap on int2 in PH1, wiring
Cl1ap o1ap 0 410f
Cl1an o1an 0 410f
Cl1bp o1bp 0 20f
Cl1bn o1bn 0 20f
Cl2ap o2ap 0 120f
Cl2an o2an 0 120f
Cl2bp o2bp 0 20f
Cl2bn o2bn 0 20f

* Loop breaks: a series source and a shunt current at FB/OUT and at CMO/CMI of each integrator.
* Bench-only DC paths: servo sources hold the differential output at zero with VG at VCMI, and
* CMI where the converged CMFB holds it (VBCM plus the output's offset from VCMO). Through
* 1e12 H they act below a hertz and leave the loops alone at 10 Hz and above.

* integrator 1a
Vdp1a f1ap o1ap dc 0 ac 0
Vdn1a f1an o1an dc 0 ac 0
Idp1a 0 f1ap dc 0 ac 0
Idn1a 0 f1an dc 0 ac 0
Vc1a c1a m1a dc 0 ac 0
Ic1a 0 c1a dc 0 ac 0
Egp1a sgp1a 0 vol='v(vrefn) + (v(o1ap)-v(o1an))/2'
Egn1a sgn1a 0 vol='v(vrefn) - (v(o1ap)-v(o1an))/2'
Lgp1a sgp1a g1ap 1e12
Lgn1a sgn1a g1an 1e12
Ec1a sc1a 0 vol='v(vbcm) + (v(o1ap)+v(o1an))/2 - v(vcmo)'
Lc1a sc1a c1a 1e12

* integrator 1b
Vdp1b f1bp o1bp dc 0 ac 0
Vdn1b f1bn o1bn dc 0 ac 0
Idp1b 0 f1bp dc 0 ac 0
Idn1b 0 f1bn dc 0 ac 0
Vc1b c1b m1b dc 0 ac 0
Ic1b 0 c1b dc 0 ac 0
Egp1b sgp1b 0 vol='v(vrefn) + (v(o1bp)-v(o1bn))/2'
Egn1b sgn1b 0 vol='v(vrefn) - (v(o1bp)-v(o1bn))/2'
Lgp1b sgp1b g1bp 1e12
Lgn1b sgn1b g1bn 1e12
Ec1b sc1b 0 vol='v(vbcm) + (v(o1bp)+v(o1bn))/2 - v(vcmo)'
Lc1b sc1b c1b 1e12

* integrator 2a
Vdp2a f2ap o2ap dc 0 ac 0
Vdn2a f2an o2an dc 0 ac 0
Idp2a 0 f2ap dc 0 ac 0
Idn2a 0 f2an dc 0 ac 0
Vc2a c2a m2a dc 0 ac 0
Ic2a 0 c2a dc 0 ac 0
Egp2a sgp2a 0 vol='v(vrefn) + (v(o2ap)-v(o2an))/2'
Egn2a sgn2a 0 vol='v(vrefn) - (v(o2ap)-v(o2an))/2'
Lgp2a sgp2a g2ap 1e12
Lgn2a sgn2a g2an 1e12
Ec2a sc2a 0 vol='v(vbcm) + (v(o2ap)+v(o2an))/2 - v(vcmo)'
Lc2a sc2a c2a 1e12

* integrator 2b
Vdp2b f2bp o2bp dc 0 ac 0
Vdn2b f2bn o2bn dc 0 ac 0
Idp2b 0 f2bp dc 0 ac 0
Idn2b 0 f2bn dc 0 ac 0
Vc2b c2b m2b dc 0 ac 0
Ic2b 0 c2b dc 0 ac 0
Egp2b sgp2b 0 vol='v(vrefn) + (v(o2bp)-v(o2bn))/2'
Egn2b sgn2b 0 vol='v(vrefn) - (v(o2bp)-v(o2bn))/2'
Lgp2b sgp2b g2bp 1e12
Lgn2b sgn2b g2bn 1e12
Ec2b sc2b 0 vol='v(vbcm) + (v(o2bp)+v(o2bn))/2 - v(vcmo)'
Lc2b sc2b c2b 1e12

* starting guesses: from all nodes at zero the operating point does not converge
.nodeset v(o1ap)=0.8 v(o1an)=0.8 v(f1ap)=0.8 v(f1an)=0.8 v(g1ap)=0.3 v(g1an)=0.3 v(c1a)=0.7 v(m1a)=0.7
.nodeset v(o1bp)=0.8 v(o1bn)=0.8 v(f1bp)=0.8 v(f1bn)=0.8 v(g1bp)=0.3 v(g1bn)=0.3 v(c1b)=0.7 v(m1b)=0.7
.nodeset v(o2ap)=0.8 v(o2an)=0.8 v(f2ap)=0.8 v(f2an)=0.8 v(g2ap)=0.3 v(g2an)=0.3 v(c2a)=0.7 v(m2a)=0.7
.nodeset v(o2bp)=0.8 v(o2bn)=0.8 v(f2bp)=0.8 v(f2bn)=0.8 v(g2bp)=0.3 v(g2bn)=0.3 v(c2b)=0.7 v(m2b)=0.7

.csparam tstep={tstep}
.csparam tavg={100*tstep}
.csparam tstop={200*tstep}

.control
save v(vdd1) v(x1b.xota.tail) @m.xb.xmpa.msky130_fd_pr__pfet_01v8[vdsat] i(vdd1)
save v(o1ap) v(o1an) v(f1ap) v(f1an) v(g1ap) v(g1an) v(m1a) v(c1a) i(vdp1a) i(vdn1a) i(vc1a)
save v(o1bp) v(o1bn) v(f1bp) v(f1bn) v(g1bp) v(g1bn) v(m1b) v(c1b) i(vdp1b) i(vdn1b) i(vc1b)
save v(o2ap) v(o2an) v(f2ap) v(f2an) v(g2ap) v(g2an) v(m2a) v(c2a) i(vdp2a) i(vdn2a) i(vc2a)
save v(o2bp) v(o2bn) v(f2bp) v(f2bn) v(g2bp) v(g2bn) v(m2b) v(c2b) i(vdp2b) i(vdn2b) i(vc2b)

* operating point: fail unless every loop has its DC path
op
let ok = 0
let ok1a = (abs(v(o1ap)-v(o1an)) lt 0.02) & (abs((v(o1ap)+v(o1an))/2 - 0.8) lt 0.05)
let ok1a = ok1a & (abs((v(g1ap)+v(g1an))/2 - 0.3) lt 0.02)
let ok1b = (abs(v(o1bp)-v(o1bn)) lt 0.02) & (abs((v(o1bp)+v(o1bn))/2 - 0.8) lt 0.05)
let ok1b = ok1b & (abs((v(g1bp)+v(g1bn))/2 - 0.3) lt 0.02)
let ok2a = (abs(v(o2ap)-v(o2an)) lt 0.02) & (abs((v(o2ap)+v(o2an))/2 - 0.8) lt 0.05)
let ok2a = ok2a & (abs((v(g2ap)+v(g2an))/2 - 0.3) lt 0.02)
let ok2b = (abs(v(o2bp)-v(o2bn)) lt 0.02) & (abs((v(o2bp)+v(o2bn))/2 - 0.8) lt 0.05)
let ok2b = ok2b & (abs((v(g2bp)+v(g2bn))/2 - 0.3) lt 0.02)
let ok = ok1a & ok1b & ok2a & ok2b
if ok = 1
  echo "operating point checked"
else
  echo "error: operating point without a DC path"
  quit 1
end
let tail_vsd = v(vdd1) - v(x1b.xota.tail)
* The tail's saturation voltage is read on its replica in the bias, a finger of the same width
* and length at the same gate-source voltage: the extracted int1 renumbers its own devices.
let tail_vdsat = @m.xb.xmpa.msky130_fd_pr__pfet_01v8[vdsat]
echo "tail_vsd = $&tail_vsd"
echo "tail_vdsat = $&tail_vdsat"

* differential loops: voltage then current injection
foreach i 1a 1b 2a 2b
  alter vdp$i ac = 0.5
  alter vdn$i ac = -0.5
end
ac dec 20 1 10g
foreach i 1a 1b 2a 2b
  alter vdp$i ac = 0
  alter vdn$i ac = 0
  alter idp$i ac = 0.5
  alter idn$i ac = -0.5
end
ac dec 20 1 10g
foreach i 1a 1b 2a 2b
  alter idp$i ac = 0
  alter idn$i ac = 0
  alter vc$i ac = 1
end
ac dec 20 1 10g
foreach i 1a 1b 2a 2b
  alter vc$i ac = 0
  alter ic$i ac = 1
end
ac dec 20 1 10g

* loop gains T = (Tv Ti - 1)/(Tv + Ti + 2) and their margins
let tvd1a = -(ac1.v(o1ap)-ac1.v(o1an))/(ac1.v(f1ap)-ac1.v(f1an))
let iyd1a = ac2.i(vdp1a) - ac2.i(vdn1a)
let tid1a = iyd1a/(1 - iyd1a)
let td1a = (tvd1a*tid1a - 1)/(tvd1a + tid1a + 2)
let tvc1a = -ac3.v(m1a)/ac3.v(c1a)
let iyc1a = ac4.i(vc1a)
let tic1a = iyc1a/(1 - iyc1a)
let tc1a = (tvc1a*tic1a - 1)/(tvc1a + tic1a + 2)
let a1a = db((ac1.v(o1ap)-ac1.v(o1an))/(ac1.v(g1ap)-ac1.v(g1an)))
let tddb1a = db(td1a)
let tdph1a = 180/pi*cph(td1a)
let tdph1a = tdph1a - 360*floor((tdph1a[20] + 180)/360)
meas ac fud1a when tddb1a=0 fall=1
meas ac phd1a find tdph1a at=fud1a
let pmd1a = 180 + phd1a
let tcdb1a = db(tc1a)
let tcph1a = 180/pi*cph(tc1a)
let tcph1a = tcph1a - 360*floor((tcph1a[20] + 180)/360)
meas ac fuc1a when tcdb1a=0 fall=1
meas ac phc1a find tcph1a at=fuc1a
let pmc1a = 180 + phc1a
let tvd1b = -(ac1.v(o1bp)-ac1.v(o1bn))/(ac1.v(f1bp)-ac1.v(f1bn))
let iyd1b = ac2.i(vdp1b) - ac2.i(vdn1b)
let tid1b = iyd1b/(1 - iyd1b)
let td1b = (tvd1b*tid1b - 1)/(tvd1b + tid1b + 2)
let tvc1b = -ac3.v(m1b)/ac3.v(c1b)
let iyc1b = ac4.i(vc1b)
let tic1b = iyc1b/(1 - iyc1b)
let tc1b = (tvc1b*tic1b - 1)/(tvc1b + tic1b + 2)
let a1b = db((ac1.v(o1bp)-ac1.v(o1bn))/(ac1.v(g1bp)-ac1.v(g1bn)))
let tddb1b = db(td1b)
let tdph1b = 180/pi*cph(td1b)
let tdph1b = tdph1b - 360*floor((tdph1b[20] + 180)/360)
meas ac fud1b when tddb1b=0 fall=1
meas ac phd1b find tdph1b at=fud1b
let pmd1b = 180 + phd1b
let tcdb1b = db(tc1b)
let tcph1b = 180/pi*cph(tc1b)
let tcph1b = tcph1b - 360*floor((tcph1b[20] + 180)/360)
meas ac fuc1b when tcdb1b=0 fall=1
meas ac phc1b find tcph1b at=fuc1b
let pmc1b = 180 + phc1b
let tvd2a = -(ac1.v(o2ap)-ac1.v(o2an))/(ac1.v(f2ap)-ac1.v(f2an))
let iyd2a = ac2.i(vdp2a) - ac2.i(vdn2a)
let tid2a = iyd2a/(1 - iyd2a)
let td2a = (tvd2a*tid2a - 1)/(tvd2a + tid2a + 2)
let tvc2a = -ac3.v(m2a)/ac3.v(c2a)
let iyc2a = ac4.i(vc2a)
let tic2a = iyc2a/(1 - iyc2a)
let tc2a = (tvc2a*tic2a - 1)/(tvc2a + tic2a + 2)
let a2a = db((ac1.v(o2ap)-ac1.v(o2an))/(ac1.v(g2ap)-ac1.v(g2an)))
let tddb2a = db(td2a)
let tdph2a = 180/pi*cph(td2a)
let tdph2a = tdph2a - 360*floor((tdph2a[20] + 180)/360)
meas ac fud2a when tddb2a=0 fall=1
meas ac phd2a find tdph2a at=fud2a
let pmd2a = 180 + phd2a
let tcdb2a = db(tc2a)
let tcph2a = 180/pi*cph(tc2a)
let tcph2a = tcph2a - 360*floor((tcph2a[20] + 180)/360)
meas ac fuc2a when tcdb2a=0 fall=1
meas ac phc2a find tcph2a at=fuc2a
let pmc2a = 180 + phc2a
let tvd2b = -(ac1.v(o2bp)-ac1.v(o2bn))/(ac1.v(f2bp)-ac1.v(f2bn))
let iyd2b = ac2.i(vdp2b) - ac2.i(vdn2b)
let tid2b = iyd2b/(1 - iyd2b)
let td2b = (tvd2b*tid2b - 1)/(tvd2b + tid2b + 2)
let tvc2b = -ac3.v(m2b)/ac3.v(c2b)
let iyc2b = ac4.i(vc2b)
let tic2b = iyc2b/(1 - iyc2b)
let tc2b = (tvc2b*tic2b - 1)/(tvc2b + tic2b + 2)
let a2b = db((ac1.v(o2bp)-ac1.v(o2bn))/(ac1.v(g2bp)-ac1.v(g2bn)))
let tddb2b = db(td2b)
let tdph2b = 180/pi*cph(td2b)
let tdph2b = tdph2b - 360*floor((tdph2b[20] + 180)/360)
meas ac fud2b when tddb2b=0 fall=1
meas ac phd2b find tdph2b at=fud2b
let pmd2b = 180 + phd2b
let tcdb2b = db(tc2b)
let tcph2b = 180/pi*cph(tc2b)
let tcph2b = tcph2b - 360*floor((tcph2b[20] + 180)/360)
meas ac fuc2b when tcdb2b=0 fall=1
meas ac phc2b find tcph2b at=fuc2b
let pmc2b = 180 + phc2b

* 10 Hz is point 20
let gain_phi1_db = a1a[20]
let gain_phi2_db = a1b[20]
let loopgain_phi1_db = tddb1a[20]
let loopgain_phi2_db = tddb1b[20]
let g101a = a1a[20]
let g101b = a1b[20]
let g102a = a2a[20]
let g102b = a2b[20]
let gain_db = g101a
let pm_dm_deg = pmd1a
let pm_cm_deg = pmc1a
foreach i 1b 2a 2b
  if g10$i lt gain_db
    let gain_db = g10$i
  end
  if pmd$i lt pm_dm_deg
    let pm_dm_deg = pmd$i
  end
  if pmc$i lt pm_cm_deg
    let pm_cm_deg = pmc$i
  end
end
let ugf_mhz = fud1b/1e6

echo "gain_db = $&gain_db"
echo "pm_dm_deg = $&pm_dm_deg"
echo "pm_cm_deg = $&pm_cm_deg"
echo "gain_phi1_db = $&gain_phi1_db"
echo "gain_phi2_db = $&gain_phi2_db"
echo "loopgain_phi1_db = $&loopgain_phi1_db"
echo "loopgain_phi2_db = $&loopgain_phi2_db"
echo "ugf_mhz = $&ugf_mhz"

* supply current of the OTA in int1, from a short transient
* The DC-path inductors are shortened first: at 1e12 H the transient cannot take a step.
foreach i 1a 1b 2a 2b
  alter lgp$i = 1e3
  alter lgn$i = 1e3
  alter lc$i = 1e3
end
tran $&tstep $&tstop
meas tran iota avg i(vdd1) from=$&tavg to=$&tstop
let iota_ua = -iota*1e6

echo "iota_ua = $&iota_ua"
.endc
