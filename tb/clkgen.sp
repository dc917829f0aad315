* phasmid_clkgen check

* supply and clock
VDDS VDDP 0 {vdd}
RVDD VDDP VDD 0.5
VCLK CLKS 0 PULSE(0 {vdd} 10n 1n 1n 61.5n 125n)
RCLK CLKS CLK 50

XDUT VDD 0 CLK PH1 PH1B PH1D PH1DB PH2 PH2B PH2D PH2DB CK phasmid_clkgen

* switch-gate loads
CL1 PH1 0 1p
CL2 PH2 0 1p
CL1D PH1D 0 1p
CL2D PH2D 0 1p
CL1B PH1B 0 0.3p
CL2B PH2B 0 0.3p
CL1DB PH1DB 0 0.3p
CL2DB PH2DB 0 0.3p
CLK0 CK 0 0.3p
XL1 PH1 0 0 VDD VDD L1 sky130_fd_sc_hd__inv_1
XL2 PH2 0 0 VDD VDD L2 sky130_fd_sc_hd__inv_1
XL1D PH1D 0 0 VDD VDD L1D sky130_fd_sc_hd__inv_1
XL2D PH2D 0 0 VDD VDD L2D sky130_fd_sc_hd__inv_1
XL1B PH1B 0 0 VDD VDD L1B sky130_fd_sc_hd__inv_1
XL2B PH2B 0 0 VDD VDD L2B sky130_fd_sc_hd__inv_1
XL1DB PH1DB 0 0 VDD VDD L1DB sky130_fd_sc_hd__inv_1
XL2DB PH2DB 0 0 VDD VDD L2DB sky130_fd_sc_hd__inv_1
XLCK CK 0 0 VDD VDD LCK sky130_fd_sc_hd__inv_1

.control
save v(VDDP) v(CLK) v(PH1) v(PH1B) v(PH1D) v(PH1DB) v(PH2) v(PH2B) v(PH2D) v(PH2DB) v(CK) i(VDDS)
tran 20p 520n
let supply = v(VDDP)[0]
let half = 0.5*supply
let low = 0.1*supply
let high = 0.9*supply

* edges within the third period (250-375 ns)
meas tran t1r when v(PH1)=$&half rise=1 from=250n
meas tran t1f when v(PH1)=$&half fall=1 from=250n
meas tran t1df when v(PH1D)=$&half fall=1 from=250n
meas tran t1dr when v(PH1D)=$&half rise=1 from=250n
meas tran t2r when v(PH2)=$&half rise=1 from=250n
meas tran t2f when v(PH2)=$&half fall=1 from=375n
meas tran t2dr when v(PH2D)=$&half rise=1 from=250n
meas tran t2df when v(PH2D)=$&half fall=1 from=250n
meas tran t2dfn when v(PH2D)=$&half fall=1 from=375n
meas tran t1rn when v(PH1)=$&half rise=1 from=375n
meas tran tckr when v(CK)=$&half rise=1 from=250n
meas tran tckf when v(CK)=$&half fall=1 from=375n
meas tran tclkr when v(CLK)=$&half rise=1 from=250n
meas tran tclkf when v(CLK)=$&half fall=1 from=250n

* dead time at 10 % of the supply
meas tran g1 when v(PH1D)=$&low fall=1 from=250n
meas tran g2 when v(PH2)=$&low rise=1 from=250n
meas tran g3 when v(PH2D)=$&low fall=1 from=250n
meas tran g4 when v(PH1)=$&low rise=1 from=250n

* edges of PH1 and PH1D
meas tran e1 when v(PH1)=$&low rise=1 from=250n
meas tran e2 when v(PH1)=$&high rise=1 from=250n
meas tran e3 when v(PH1)=$&high fall=1 from=250n
meas tran e4 when v(PH1)=$&low fall=1 from=250n
meas tran e5 when v(CK)=$&low rise=1 from=250n
meas tran e6 when v(CK)=$&high rise=1 from=250n

* supply current over two whole periods
meas tran iavg avg i(VDDS) from=250n to=500n

let nonoverlap12_ns = (t2r - t1df)*1e9
let nonoverlap21_ns = (t1r - t2df)*1e9
let nonoverlap_ns = min(nonoverlap12_ns, nonoverlap21_ns)
let gap_ns = min(g2 - g1, g4 - g3)*1e9
let ph1_width_ns = (t1f - t1r)*1e9
let ph2_width_ns = (t2f - t2r)*1e9
let ph1d_delay_ns = (t1df - t1f)*1e9
let ph2d_delay_ns = (t2dfn - t2f)*1e9
let ph1d_rise_skew_ns = (t1dr - t1r)*1e9
let ph2d_rise_skew_ns = (t2dr - t2r)*1e9
let ck_rise_after_ph1_ns = (tckr - t1f)*1e9
let ck_fall_after_ph1_ns = (tckf - t1rn)*1e9
let clk_to_ph1_ns = (t1r - tclkr)*1e9
let clk_to_ph2_ns = (t2r - tclkf)*1e9
let ph1_rise_ns = (e2 - e1)*1e9
let ph1_fall_ns = (e4 - e3)*1e9
let ck_rise_ns = (e6 - e5)*1e9
let supply_ua = -iavg*1e6
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "nonoverlap12_ns = $&nonoverlap12_ns"
echo "nonoverlap21_ns = $&nonoverlap21_ns"
echo "gap_ns = $&gap_ns"
echo "ph1_width_ns = $&ph1_width_ns"
echo "ph2_width_ns = $&ph2_width_ns"
echo "ph1d_delay_ns = $&ph1d_delay_ns"
echo "ph2d_delay_ns = $&ph2d_delay_ns"
echo "ph1d_rise_skew_ns = $&ph1d_rise_skew_ns"
echo "ph2d_rise_skew_ns = $&ph2d_rise_skew_ns"
echo "ck_rise_after_ph1_ns = $&ck_rise_after_ph1_ns"
echo "ck_fall_after_ph1_ns = $&ck_fall_after_ph1_ns"
echo "clk_to_ph1_ns = $&clk_to_ph1_ns"
echo "clk_to_ph2_ns = $&clk_to_ph2_ns"
echo "ph1_rise_ns = $&ph1_rise_ns"
echo "ph1_fall_ns = $&ph1_fall_ns"
echo "ck_rise_ns = $&ck_rise_ns"
echo "supply_ua = $&supply_ua"
.endc
.end
