* phasmid switch resistance

.include ip/phasmid_bootsw.spice

* supply and switch clock (8 MHz, PH high for 55 ns)
VDDS VDDP 0 {vdd}
RVDD VDDP VDD 0.5
VPH PH 0 PULSE(0 {vdd} 10n 0.5n 0.5n 55n 125n)

* Each switch passes 10 mV from an ideal source at VIN, so Ron = 10 mV / I.
VIN IN 0 0.3
EOUT OUT 0 IN 0 1
VD OUT OUTD 0.01

* bootstrapped switch
XBOOT VDD 0 PH IN DB phasmid_bootsw
VMB OUTD DB 0

* transmission gate, nfet_01v8_lvt 5/0.15 and pfet_01v8_lvt 5/0.35
XTGN IN VDD DT 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XTGP IN 0 DT VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
VMT OUTD DT 0

* plain nfet_01v8 5/0.15 and nfet_01v8_lvt 5/0.15
XNS IN VDD DN 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
VMN OUTD DN 0
XNL IN VDD DL 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
VML OUTD DL 0

* plain pfet_01v8 4/0.15
XPS IN 0 DP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
VMP OUTD DP 0

.control
save i(VMB) i(VMT) i(VMN) i(VML) i(VMP)
* Ron times Cs1 (1.33 pF) against T/20 of the 8 MHz clock
let cs1 = 1.33e-12
let limit = 125e-9/20
let worst_boot = 0
let worst_tg = 0
echo "vin_v boot_ohm tg_lvt_ohm nfet_ohm nfet_lvt_ohm pfet_ohm"
foreach vin 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3
  alter VIN dc = $vin
  tran 0.2n 200n

  * current over the second half of the second on phase
  meas tran ib avg i(VMB) from=165n to=190n
  meas tran it avg i(VMT) from=165n to=190n
  meas tran ins avg i(VMN) from=165n to=190n
  meas tran ils avg i(VML) from=165n to=190n
  meas tran ip avg i(VMP) from=165n to=190n
  let rb = 0.01/abs(ib)
  let rt = 0.01/abs(it)
  let rn = 0.01/abs(ins)
  let rl = 0.01/abs(ils)
  let rp = 0.01/abs(ip)
  echo "$vin $&rb $&rt $&rn $&rl $&rp"
  if rb > worst_boot
    let worst_boot = rb
  end
  if rt > worst_tg
    let worst_tg = rt
  end
end

let boot_ron_max_ohm = worst_boot
let boot_ron_c_ns = worst_boot*cs1*1e9
let tg_lvt_ron_max_ohm = worst_tg
let tg_lvt_ron_c_ns = worst_tg*cs1*1e9
let t20_ns = limit*1e9
echo "boot_ron_max_ohm = $&boot_ron_max_ohm"
echo "boot_ron_c_ns = $&boot_ron_c_ns"
echo "tg_lvt_ron_max_ohm = $&tg_lvt_ron_max_ohm"
echo "tg_lvt_ron_c_ns = $&tg_lvt_ron_c_ns"
echo "t20_ns = $&t20_ns"
.endc
.end
