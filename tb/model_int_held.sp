* model_int_held: both integrators held in a phase, for the model
* scripts/blocks_int.py includes this after the corner's header and cells and sets slow, period,
* fnoise (the lowest noise frequency), tslew and tback (the steps' times), tstep, tmax and tstop.
* It writes held_ac.txt, held_noise2.txt, held_noise1.txt and held_tran.txt.

* KLU breaks .noise
.option sparse

* The held bootstrap switches and the CMFB leave floating nodes: give every node 1 TOhm.
.option rshunt=1e12

* supplies, references and bias
Vdd vdds 0 {vdd}
Rdd vdds vdd 0.5
Vrp vrps 0 {vrefp}
Rrp vrps vrefp 10
Vrn vrns 0 {vrefn}
Rrn vrns vrefn 10
Vcm vcms 0 {(vrefp+vrefn)/2}
Rcm vcms vcmo 10
Ib vdd ib 10u
Vslow slow 0 {slow}
Xb vdd 0 ib slow vbn vbnc vbp vbpc vbcm phasmid_bias

* int1 held in PH2 (the control section moves it to PH1 for one noise run); code 0, and all
* seven bits rise at tslew, which asks for -2 V, and fall at tback; VCMI on its own source, whose
* current is the PH1 noise output. The phases come from ideal sources, which make no noise. Held
* in PH1, the bootstrapped switches' gates sit at 1.72 V at tt (VGS 0.9 V against 1.6 V in use):
* they are on, at a higher resistance, on which kT/C does not depend.
Vp11 p11 0 0
Vp1d1 p1d1 0 0
Vp21 p21 0 {vdd}
Vp2d1 p2d1 0 {vdd}
Vda da 0 pwl(0 0 {tslew} 0 {tslew+1n} {vdd} {tback} {vdd} {tback+1n} 0)
Vci1 vci1 0 {vrefn}
Hq1 q1 0 Vci1 1
Vu u 0 0.8
Rup u up 50
Run u un 50
X1 vdd 0 up un vrefp vrefn vci1 vcmo p11 p1d1 p21 p2d1 da da da da da da da o1p o1n o1p o1n cm1 cm1
+ g1p g1n vbn vbnc vbp vbpc vbcm phasmid_int1

* int2 held in PH2 (the control section adds PH1D for its steps); its input steps from -1 V to
* +1 V at tslew, which asks for -2 V, and back at tback
Vp12 p12 0 0
Vp1d2 p1d2 0 0
Vp22 p22 0 {vdd}
Vp2d2 p2d2 0 {vdd}
Vu2p u2ps 0 pwl(0 0.3 {tslew} 0.3 {tslew+1n} 1.3 {tback} 1.3 {tback+1n} 0.3)
Vu2n u2ns 0 pwl(0 1.3 {tslew} 1.3 {tslew+1n} 0.3 {tback} 0.3 {tback+1n} 1.3)
Ru2p u2ps u2p 50
Ru2n u2ns u2n 50
X2 vdd 0 u2p u2n vrefn vcmo p12 p1d2 p22 p2d2 o2p o2n o2p o2n cm2 cm2 g2p g2n vbn vbnc vbp vbpc vbcm
+ phasmid_int2

* loads in PH2: wiring
Cl1p o1p 0 20f
Cl1n o1n 0 20f
Cl2p o2p 0 20f
Cl2n o2n 0 20f

* Bench-only DC paths: servo sources hold the differential output at zero with VG at VCMI, and
* CMI where the converged CMFB holds it. Through 1e12 H they act below a hertz; a resistor in
* their place acts up to the OTA's gain times its own corner, tens of kHz.
Egp1 sgp1 0 vol='v(vci1) + (v(o1p)-v(o1n))/2'
Egn1 sgn1 0 vol='v(vci1) - (v(o1p)-v(o1n))/2'
Lgp1 sgp1 g1p 1e12
Lgn1 sgn1 g1n 1e12
Ec1 sc1 0 vol='v(vbcm) + (v(o1p)+v(o1n))/2 - v(vcmo)'
Lc1 sc1 cm1 1e12
Egp2 sgp2 0 vol='v(vrefn) + (v(o2p)-v(o2n))/2'
Egn2 sgn2 0 vol='v(vrefn) - (v(o2p)-v(o2n))/2'
Lgp2 sgp2 g2p 1e12
Lgn2 sgn2 g2n 1e12
Ec2 sc2 0 vol='v(vbcm) + (v(o2p)+v(o2n))/2 - v(vcmo)'
Lc2 sc2 cm2 1e12

* AC: a differential current into each virtual ground
Igp1 0 g1p dc 0 ac 0.5
Ign1 0 g1n dc 0 ac -0.5
Igp2 0 g2p dc 0 ac 0.5
Ign2 0 g2n dc 0 ac -0.5

* PH2 noise output: the differential voltage across Ci1, which PH2's end leaves in the integrator
Eci nci 0 vol='v(o1p)-v(g1p)-v(o1n)+v(g1n)'

* noise input, for the analysis only
Vnin nin 0 dc 0 ac 1
Rnin nin 0 1k noisy=0

* starting guesses: from all nodes at zero the bias needs gmin stepping at every analysis
.nodeset v(ib)=0.62 v(vbp)=0.64 v(vbpc)=0.8 v(vbn)=0.71 v(vbcm)=0.71 v(vbnc)=1.04
.nodeset v(o1p)=0.8 v(o1n)=0.8 v(g1p)=0.3 v(g1n)=0.3 v(cm1)=0.7
.nodeset v(o2p)=0.8 v(o2n)=0.8 v(g2p)=0.3 v(g2n)=0.3 v(cm2)=0.7

.csparam fnoise={fnoise}
.csparam tstep={tstep}
.csparam tmax={tmax}
.csparam tstop={tstop}
.csparam vdd={vdd}

.control
* Every analysis starts from its own operating point, which takes gmin stepping at the cold
* corners (about 800 Newton iterations): one AC, two noise runs and one transient. The
* transient's first point shows whether the DC paths held the outputs at zero.

* OTA gain as v(OUT)/v(VG)
ac dec 2 10 100
let vod1 = mag(v(o1p)-v(o1n))
let vgd1 = mag(v(g1p)-v(g1n))
let vod2 = mag(v(o2p)-v(o2n))
let vgd2 = mag(v(g2p)-v(g2n))
wrdata held_ac.txt vod1 vgd1 vod2 vgd2
echo "held: AC written"

* PH2 noise: across Ci1
noise v(nci) vnin dec 20 $&fnoise 100g
setplot previous
wrdata held_noise2.txt onoise_spectrum
echo "held: PH2 noise written"

* PH1 noise: int1 held in PH1; the current that its top-plate switches draw from VCMI
alter vp21 dc = 0
alter vp2d1 dc = 0
alter vp11 dc = $&vdd
alter vp1d1 dc = $&vdd
noise v(q1) vnin dec 20 $&fnoise 100g
setplot previous
wrdata held_noise1.txt onoise_spectrum
echo "held: PH1 noise written"

* steps: int1 back in PH2, int2 with PH1D for its input. Each output slews from zero, stops where
* the OTA clips, and at tback returns to zero, where it settles.
alter vp11 dc = 0
alter vp1d1 dc = 0
alter vp21 dc = $&vdd
alter vp2d1 dc = $&vdd
alter vp1d2 dc = $&vdd
alter vp2d2 dc = 0
tran $&tstep $&tstop 0 $&tmax
let vo1 = v(o1p) - v(o1n)
let vo2 = v(o2p) - v(o2n)
wrdata held_tran.txt vo1 vo2
echo "held: steps written"
.endc
.end
