* clock-generator gate delays

.include ip/phasmid_clkgen.spice

* inputs: linear ramps of 0.1 and 0.5 ns, 0 to 100 %
VDDS VDD 0 {vdd}
VS1 IS1 0 PULSE(0 {vdd} 1n 0.1n 0.1n 6n 14n)
VS5 IS5 0 PULSE(0 {vdd} 1n 0.5n 0.5n 6n 14n)

* inv
XINV_2_S1 VDD 0 IS1 O_INV_2_S1 phasmid_clkgen_inv wn=0.6 wp=1.2
CINV_2_S1 O_INV_2_S1 0 2f
XINV_2_S5 VDD 0 IS5 O_INV_2_S5 phasmid_clkgen_inv wn=0.6 wp=1.2
CINV_2_S5 O_INV_2_S5 0 2f
XINV_5_S1 VDD 0 IS1 O_INV_5_S1 phasmid_clkgen_inv wn=0.6 wp=1.2
CINV_5_S1 O_INV_5_S1 0 5f
XINV_5_S5 VDD 0 IS5 O_INV_5_S5 phasmid_clkgen_inv wn=0.6 wp=1.2
CINV_5_S5 O_INV_5_S5 0 5f
XINV_10_S1 VDD 0 IS1 O_INV_10_S1 phasmid_clkgen_inv wn=0.6 wp=1.2
CINV_10_S1 O_INV_10_S1 0 10f
XINV_10_S5 VDD 0 IS5 O_INV_10_S5 phasmid_clkgen_inv wn=0.6 wp=1.2
CINV_10_S5 O_INV_10_S5 0 10f
XINV_20_S1 VDD 0 IS1 O_INV_20_S1 phasmid_clkgen_inv wn=0.6 wp=1.2
CINV_20_S1 O_INV_20_S1 0 20f
XINV_20_S5 VDD 0 IS5 O_INV_20_S5 phasmid_clkgen_inv wn=0.6 wp=1.2
CINV_20_S5 O_INV_20_S5 0 20f

* nand
XNAND_2_S1 VDD 0 IS1 VDD O_NAND_2_S1 phasmid_clkgen_nand
CNAND_2_S1 O_NAND_2_S1 0 2f
XNAND_2_S5 VDD 0 IS5 VDD O_NAND_2_S5 phasmid_clkgen_nand
CNAND_2_S5 O_NAND_2_S5 0 2f
XNAND_5_S1 VDD 0 IS1 VDD O_NAND_5_S1 phasmid_clkgen_nand
CNAND_5_S1 O_NAND_5_S1 0 5f
XNAND_5_S5 VDD 0 IS5 VDD O_NAND_5_S5 phasmid_clkgen_nand
CNAND_5_S5 O_NAND_5_S5 0 5f
XNAND_10_S1 VDD 0 IS1 VDD O_NAND_10_S1 phasmid_clkgen_nand
CNAND_10_S1 O_NAND_10_S1 0 10f
XNAND_10_S5 VDD 0 IS5 VDD O_NAND_10_S5 phasmid_clkgen_nand
CNAND_10_S5 O_NAND_10_S5 0 10f
XNAND_20_S1 VDD 0 IS1 VDD O_NAND_20_S1 phasmid_clkgen_nand
CNAND_20_S1 O_NAND_20_S1 0 20f
XNAND_20_S5 VDD 0 IS5 VDD O_NAND_20_S5 phasmid_clkgen_nand
CNAND_20_S5 O_NAND_20_S5 0 20f

* nor
XNOR_2_S1 VDD 0 IS1 0 O_NOR_2_S1 phasmid_clkgen_nor
CNOR_2_S1 O_NOR_2_S1 0 2f
XNOR_2_S5 VDD 0 IS5 0 O_NOR_2_S5 phasmid_clkgen_nor
CNOR_2_S5 O_NOR_2_S5 0 2f
XNOR_5_S1 VDD 0 IS1 0 O_NOR_5_S1 phasmid_clkgen_nor
CNOR_5_S1 O_NOR_5_S1 0 5f
XNOR_5_S5 VDD 0 IS5 0 O_NOR_5_S5 phasmid_clkgen_nor
CNOR_5_S5 O_NOR_5_S5 0 5f
XNOR_10_S1 VDD 0 IS1 0 O_NOR_10_S1 phasmid_clkgen_nor
CNOR_10_S1 O_NOR_10_S1 0 10f
XNOR_10_S5 VDD 0 IS5 0 O_NOR_10_S5 phasmid_clkgen_nor
CNOR_10_S5 O_NOR_10_S5 0 10f
XNOR_20_S1 VDD 0 IS1 0 O_NOR_20_S1 phasmid_clkgen_nor
CNOR_20_S1 O_NOR_20_S1 0 20f
XNOR_20_S5 VDD 0 IS5 0 O_NOR_20_S5 phasmid_clkgen_nor
CNOR_20_S5 O_NOR_20_S5 0 20f

* dly1
XDLY1_2_S1 VDD 0 IS1 O_DLY1_2_S1 phasmid_clkgen_inv wn=0.42 wp=0.42 l=1
CDLY1_2_S1 O_DLY1_2_S1 0 2f
XDLY1_2_S5 VDD 0 IS5 O_DLY1_2_S5 phasmid_clkgen_inv wn=0.42 wp=0.42 l=1
CDLY1_2_S5 O_DLY1_2_S5 0 2f
XDLY1_5_S1 VDD 0 IS1 O_DLY1_5_S1 phasmid_clkgen_inv wn=0.42 wp=0.42 l=1
CDLY1_5_S1 O_DLY1_5_S1 0 5f
XDLY1_5_S5 VDD 0 IS5 O_DLY1_5_S5 phasmid_clkgen_inv wn=0.42 wp=0.42 l=1
CDLY1_5_S5 O_DLY1_5_S5 0 5f
XDLY1_10_S1 VDD 0 IS1 O_DLY1_10_S1 phasmid_clkgen_inv wn=0.42 wp=0.42 l=1
CDLY1_10_S1 O_DLY1_10_S1 0 10f
XDLY1_10_S5 VDD 0 IS5 O_DLY1_10_S5 phasmid_clkgen_inv wn=0.42 wp=0.42 l=1
CDLY1_10_S5 O_DLY1_10_S5 0 10f

* dly125
XDLY125_2_S1 VDD 0 IS1 O_DLY125_2_S1 phasmid_clkgen_inv wn=0.42 wp=0.42 l=1.25
CDLY125_2_S1 O_DLY125_2_S1 0 2f
XDLY125_2_S5 VDD 0 IS5 O_DLY125_2_S5 phasmid_clkgen_inv wn=0.42 wp=0.42 l=1.25
CDLY125_2_S5 O_DLY125_2_S5 0 2f
XDLY125_5_S1 VDD 0 IS1 O_DLY125_5_S1 phasmid_clkgen_inv wn=0.42 wp=0.42 l=1.25
CDLY125_5_S1 O_DLY125_5_S1 0 5f
XDLY125_5_S5 VDD 0 IS5 O_DLY125_5_S5 phasmid_clkgen_inv wn=0.42 wp=0.42 l=1.25
CDLY125_5_S5 O_DLY125_5_S5 0 5f
XDLY125_10_S1 VDD 0 IS1 O_DLY125_10_S1 phasmid_clkgen_inv wn=0.42 wp=0.42 l=1.25
CDLY125_10_S1 O_DLY125_10_S1 0 10f
XDLY125_10_S5 VDD 0 IS5 O_DLY125_10_S5 phasmid_clkgen_inv wn=0.42 wp=0.42 l=1.25
CDLY125_10_S5 O_DLY125_10_S5 0 10f

* pre
XPRE_30_S1 VDD 0 IS1 O_PRE_30_S1 phasmid_clkgen_inv wn=4.2 wp=8.5
CPRE_30_S1 O_PRE_30_S1 0 30f
XPRE_30_S5 VDD 0 IS5 O_PRE_30_S5 phasmid_clkgen_inv wn=4.2 wp=8.5
CPRE_30_S5 O_PRE_30_S5 0 30f
XPRE_60_S1 VDD 0 IS1 O_PRE_60_S1 phasmid_clkgen_inv wn=4.2 wp=8.5
CPRE_60_S1 O_PRE_60_S1 0 60f
XPRE_60_S5 VDD 0 IS5 O_PRE_60_S5 phasmid_clkgen_inv wn=4.2 wp=8.5
CPRE_60_S5 O_PRE_60_S5 0 60f
XPRE_120_S1 VDD 0 IS1 O_PRE_120_S1 phasmid_clkgen_inv wn=4.2 wp=8.5
CPRE_120_S1 O_PRE_120_S1 0 120f
XPRE_120_S5 VDD 0 IS5 O_PRE_120_S5 phasmid_clkgen_inv wn=4.2 wp=8.5
CPRE_120_S5 O_PRE_120_S5 0 120f

* drv
XDRV_300_S1 VDD 0 IS1 O_DRV_300_S1 phasmid_clkgen_inv wn=12 wp=25
CDRV_300_S1 O_DRV_300_S1 0 300f
XDRV_300_S5 VDD 0 IS5 O_DRV_300_S5 phasmid_clkgen_inv wn=12 wp=25
CDRV_300_S5 O_DRV_300_S5 0 300f
XDRV_1000_S1 VDD 0 IS1 O_DRV_1000_S1 phasmid_clkgen_inv wn=12 wp=25
CDRV_1000_S1 O_DRV_1000_S1 0 1000f
XDRV_1000_S5 VDD 0 IS5 O_DRV_1000_S5 phasmid_clkgen_inv wn=12 wp=25
CDRV_1000_S5 O_DRV_1000_S5 0 1000f
XDRV_2000_S1 VDD 0 IS1 O_DRV_2000_S1 phasmid_clkgen_inv wn=12 wp=25
CDRV_2000_S1 O_DRV_2000_S1 0 2000f
XDRV_2000_S5 VDD 0 IS5 O_DRV_2000_S5 phasmid_clkgen_inv wn=12 wp=25
CDRV_2000_S5 O_DRV_2000_S5 0 2000f

.control
save v(VDD) v(IS1) v(IS5)
save v(O_INV_2_S1) v(O_INV_2_S5) v(O_INV_5_S1) v(O_INV_5_S5) v(O_INV_10_S1) v(O_INV_10_S5) v(O_INV_20_S1) v(O_INV_20_S5)
save v(O_NAND_2_S1) v(O_NAND_2_S5) v(O_NAND_5_S1) v(O_NAND_5_S5) v(O_NAND_10_S1) v(O_NAND_10_S5) v(O_NAND_20_S1) v(O_NAND_20_S5)
save v(O_NOR_2_S1) v(O_NOR_2_S5) v(O_NOR_5_S1) v(O_NOR_5_S5) v(O_NOR_10_S1) v(O_NOR_10_S5) v(O_NOR_20_S1) v(O_NOR_20_S5)
save v(O_DLY1_2_S1) v(O_DLY1_2_S5) v(O_DLY1_5_S1) v(O_DLY1_5_S5) v(O_DLY1_10_S1) v(O_DLY1_10_S5) v(O_DLY125_2_S1) v(O_DLY125_2_S5)
save v(O_DLY125_5_S1) v(O_DLY125_5_S5) v(O_DLY125_10_S1) v(O_DLY125_10_S5) v(O_PRE_30_S1) v(O_PRE_30_S5) v(O_PRE_60_S1) v(O_PRE_60_S5)
save v(O_PRE_120_S1) v(O_PRE_120_S5) v(O_DRV_300_S1) v(O_DRV_300_S5) v(O_DRV_1000_S1) v(O_DRV_1000_S5) v(O_DRV_2000_S1) v(O_DRV_2000_S5)
tran 2p 14n
let half = 0.5*v(VDD)[0]
let low = 0.1*v(VDD)[0]
let high = 0.9*v(VDD)[0]

meas tran d_inv_2_s1_hl trig v(IS1) val=$&half rise=1 targ v(O_INV_2_S1) val=$&half fall=1
meas tran d_inv_2_s1_lh trig v(IS1) val=$&half fall=1 targ v(O_INV_2_S1) val=$&half rise=1
meas tran t_inv_2_s1_f trig v(O_INV_2_S1) val=$&high fall=1 targ v(O_INV_2_S1) val=$&low fall=1
meas tran t_inv_2_s1_r trig v(O_INV_2_S1) val=$&low rise=1 targ v(O_INV_2_S1) val=$&high rise=1
meas tran d_inv_2_s5_hl trig v(IS5) val=$&half rise=1 targ v(O_INV_2_S5) val=$&half fall=1
meas tran d_inv_2_s5_lh trig v(IS5) val=$&half fall=1 targ v(O_INV_2_S5) val=$&half rise=1
meas tran t_inv_2_s5_f trig v(O_INV_2_S5) val=$&high fall=1 targ v(O_INV_2_S5) val=$&low fall=1
meas tran t_inv_2_s5_r trig v(O_INV_2_S5) val=$&low rise=1 targ v(O_INV_2_S5) val=$&high rise=1
meas tran d_inv_5_s1_hl trig v(IS1) val=$&half rise=1 targ v(O_INV_5_S1) val=$&half fall=1
meas tran d_inv_5_s1_lh trig v(IS1) val=$&half fall=1 targ v(O_INV_5_S1) val=$&half rise=1
meas tran t_inv_5_s1_f trig v(O_INV_5_S1) val=$&high fall=1 targ v(O_INV_5_S1) val=$&low fall=1
meas tran t_inv_5_s1_r trig v(O_INV_5_S1) val=$&low rise=1 targ v(O_INV_5_S1) val=$&high rise=1
meas tran d_inv_5_s5_hl trig v(IS5) val=$&half rise=1 targ v(O_INV_5_S5) val=$&half fall=1
meas tran d_inv_5_s5_lh trig v(IS5) val=$&half fall=1 targ v(O_INV_5_S5) val=$&half rise=1
meas tran t_inv_5_s5_f trig v(O_INV_5_S5) val=$&high fall=1 targ v(O_INV_5_S5) val=$&low fall=1
meas tran t_inv_5_s5_r trig v(O_INV_5_S5) val=$&low rise=1 targ v(O_INV_5_S5) val=$&high rise=1
meas tran d_inv_10_s1_hl trig v(IS1) val=$&half rise=1 targ v(O_INV_10_S1) val=$&half fall=1
meas tran d_inv_10_s1_lh trig v(IS1) val=$&half fall=1 targ v(O_INV_10_S1) val=$&half rise=1
meas tran t_inv_10_s1_f trig v(O_INV_10_S1) val=$&high fall=1 targ v(O_INV_10_S1) val=$&low fall=1
meas tran t_inv_10_s1_r trig v(O_INV_10_S1) val=$&low rise=1 targ v(O_INV_10_S1) val=$&high rise=1
meas tran d_inv_10_s5_hl trig v(IS5) val=$&half rise=1 targ v(O_INV_10_S5) val=$&half fall=1
meas tran d_inv_10_s5_lh trig v(IS5) val=$&half fall=1 targ v(O_INV_10_S5) val=$&half rise=1
meas tran t_inv_10_s5_f trig v(O_INV_10_S5) val=$&high fall=1 targ v(O_INV_10_S5) val=$&low fall=1
meas tran t_inv_10_s5_r trig v(O_INV_10_S5) val=$&low rise=1 targ v(O_INV_10_S5) val=$&high rise=1
meas tran d_inv_20_s1_hl trig v(IS1) val=$&half rise=1 targ v(O_INV_20_S1) val=$&half fall=1
meas tran d_inv_20_s1_lh trig v(IS1) val=$&half fall=1 targ v(O_INV_20_S1) val=$&half rise=1
meas tran t_inv_20_s1_f trig v(O_INV_20_S1) val=$&high fall=1 targ v(O_INV_20_S1) val=$&low fall=1
meas tran t_inv_20_s1_r trig v(O_INV_20_S1) val=$&low rise=1 targ v(O_INV_20_S1) val=$&high rise=1
meas tran d_inv_20_s5_hl trig v(IS5) val=$&half rise=1 targ v(O_INV_20_S5) val=$&half fall=1
meas tran d_inv_20_s5_lh trig v(IS5) val=$&half fall=1 targ v(O_INV_20_S5) val=$&half rise=1
meas tran t_inv_20_s5_f trig v(O_INV_20_S5) val=$&high fall=1 targ v(O_INV_20_S5) val=$&low fall=1
meas tran t_inv_20_s5_r trig v(O_INV_20_S5) val=$&low rise=1 targ v(O_INV_20_S5) val=$&high rise=1
meas tran d_nand_2_s1_hl trig v(IS1) val=$&half rise=1 targ v(O_NAND_2_S1) val=$&half fall=1
meas tran d_nand_2_s1_lh trig v(IS1) val=$&half fall=1 targ v(O_NAND_2_S1) val=$&half rise=1
meas tran t_nand_2_s1_f trig v(O_NAND_2_S1) val=$&high fall=1 targ v(O_NAND_2_S1) val=$&low fall=1
meas tran t_nand_2_s1_r trig v(O_NAND_2_S1) val=$&low rise=1 targ v(O_NAND_2_S1) val=$&high rise=1
meas tran d_nand_2_s5_hl trig v(IS5) val=$&half rise=1 targ v(O_NAND_2_S5) val=$&half fall=1
meas tran d_nand_2_s5_lh trig v(IS5) val=$&half fall=1 targ v(O_NAND_2_S5) val=$&half rise=1
meas tran t_nand_2_s5_f trig v(O_NAND_2_S5) val=$&high fall=1 targ v(O_NAND_2_S5) val=$&low fall=1
meas tran t_nand_2_s5_r trig v(O_NAND_2_S5) val=$&low rise=1 targ v(O_NAND_2_S5) val=$&high rise=1
meas tran d_nand_5_s1_hl trig v(IS1) val=$&half rise=1 targ v(O_NAND_5_S1) val=$&half fall=1
meas tran d_nand_5_s1_lh trig v(IS1) val=$&half fall=1 targ v(O_NAND_5_S1) val=$&half rise=1
meas tran t_nand_5_s1_f trig v(O_NAND_5_S1) val=$&high fall=1 targ v(O_NAND_5_S1) val=$&low fall=1
meas tran t_nand_5_s1_r trig v(O_NAND_5_S1) val=$&low rise=1 targ v(O_NAND_5_S1) val=$&high rise=1
meas tran d_nand_5_s5_hl trig v(IS5) val=$&half rise=1 targ v(O_NAND_5_S5) val=$&half fall=1
meas tran d_nand_5_s5_lh trig v(IS5) val=$&half fall=1 targ v(O_NAND_5_S5) val=$&half rise=1
meas tran t_nand_5_s5_f trig v(O_NAND_5_S5) val=$&high fall=1 targ v(O_NAND_5_S5) val=$&low fall=1
meas tran t_nand_5_s5_r trig v(O_NAND_5_S5) val=$&low rise=1 targ v(O_NAND_5_S5) val=$&high rise=1
meas tran d_nand_10_s1_hl trig v(IS1) val=$&half rise=1 targ v(O_NAND_10_S1) val=$&half fall=1
meas tran d_nand_10_s1_lh trig v(IS1) val=$&half fall=1 targ v(O_NAND_10_S1) val=$&half rise=1
meas tran t_nand_10_s1_f trig v(O_NAND_10_S1) val=$&high fall=1 targ v(O_NAND_10_S1) val=$&low fall=1
meas tran t_nand_10_s1_r trig v(O_NAND_10_S1) val=$&low rise=1 targ v(O_NAND_10_S1) val=$&high rise=1
meas tran d_nand_10_s5_hl trig v(IS5) val=$&half rise=1 targ v(O_NAND_10_S5) val=$&half fall=1
meas tran d_nand_10_s5_lh trig v(IS5) val=$&half fall=1 targ v(O_NAND_10_S5) val=$&half rise=1
meas tran t_nand_10_s5_f trig v(O_NAND_10_S5) val=$&high fall=1 targ v(O_NAND_10_S5) val=$&low fall=1
meas tran t_nand_10_s5_r trig v(O_NAND_10_S5) val=$&low rise=1 targ v(O_NAND_10_S5) val=$&high rise=1
meas tran d_nand_20_s1_hl trig v(IS1) val=$&half rise=1 targ v(O_NAND_20_S1) val=$&half fall=1
meas tran d_nand_20_s1_lh trig v(IS1) val=$&half fall=1 targ v(O_NAND_20_S1) val=$&half rise=1
meas tran t_nand_20_s1_f trig v(O_NAND_20_S1) val=$&high fall=1 targ v(O_NAND_20_S1) val=$&low fall=1
meas tran t_nand_20_s1_r trig v(O_NAND_20_S1) val=$&low rise=1 targ v(O_NAND_20_S1) val=$&high rise=1
meas tran d_nand_20_s5_hl trig v(IS5) val=$&half rise=1 targ v(O_NAND_20_S5) val=$&half fall=1
meas tran d_nand_20_s5_lh trig v(IS5) val=$&half fall=1 targ v(O_NAND_20_S5) val=$&half rise=1
meas tran t_nand_20_s5_f trig v(O_NAND_20_S5) val=$&high fall=1 targ v(O_NAND_20_S5) val=$&low fall=1
meas tran t_nand_20_s5_r trig v(O_NAND_20_S5) val=$&low rise=1 targ v(O_NAND_20_S5) val=$&high rise=1
meas tran d_nor_2_s1_hl trig v(IS1) val=$&half rise=1 targ v(O_NOR_2_S1) val=$&half fall=1
meas tran d_nor_2_s1_lh trig v(IS1) val=$&half fall=1 targ v(O_NOR_2_S1) val=$&half rise=1
meas tran t_nor_2_s1_f trig v(O_NOR_2_S1) val=$&high fall=1 targ v(O_NOR_2_S1) val=$&low fall=1
meas tran t_nor_2_s1_r trig v(O_NOR_2_S1) val=$&low rise=1 targ v(O_NOR_2_S1) val=$&high rise=1
meas tran d_nor_2_s5_hl trig v(IS5) val=$&half rise=1 targ v(O_NOR_2_S5) val=$&half fall=1
meas tran d_nor_2_s5_lh trig v(IS5) val=$&half fall=1 targ v(O_NOR_2_S5) val=$&half rise=1
meas tran t_nor_2_s5_f trig v(O_NOR_2_S5) val=$&high fall=1 targ v(O_NOR_2_S5) val=$&low fall=1
meas tran t_nor_2_s5_r trig v(O_NOR_2_S5) val=$&low rise=1 targ v(O_NOR_2_S5) val=$&high rise=1
meas tran d_nor_5_s1_hl trig v(IS1) val=$&half rise=1 targ v(O_NOR_5_S1) val=$&half fall=1
meas tran d_nor_5_s1_lh trig v(IS1) val=$&half fall=1 targ v(O_NOR_5_S1) val=$&half rise=1
meas tran t_nor_5_s1_f trig v(O_NOR_5_S1) val=$&high fall=1 targ v(O_NOR_5_S1) val=$&low fall=1
meas tran t_nor_5_s1_r trig v(O_NOR_5_S1) val=$&low rise=1 targ v(O_NOR_5_S1) val=$&high rise=1
meas tran d_nor_5_s5_hl trig v(IS5) val=$&half rise=1 targ v(O_NOR_5_S5) val=$&half fall=1
meas tran d_nor_5_s5_lh trig v(IS5) val=$&half fall=1 targ v(O_NOR_5_S5) val=$&half rise=1
meas tran t_nor_5_s5_f trig v(O_NOR_5_S5) val=$&high fall=1 targ v(O_NOR_5_S5) val=$&low fall=1
meas tran t_nor_5_s5_r trig v(O_NOR_5_S5) val=$&low rise=1 targ v(O_NOR_5_S5) val=$&high rise=1
meas tran d_nor_10_s1_hl trig v(IS1) val=$&half rise=1 targ v(O_NOR_10_S1) val=$&half fall=1
meas tran d_nor_10_s1_lh trig v(IS1) val=$&half fall=1 targ v(O_NOR_10_S1) val=$&half rise=1
meas tran t_nor_10_s1_f trig v(O_NOR_10_S1) val=$&high fall=1 targ v(O_NOR_10_S1) val=$&low fall=1
meas tran t_nor_10_s1_r trig v(O_NOR_10_S1) val=$&low rise=1 targ v(O_NOR_10_S1) val=$&high rise=1
meas tran d_nor_10_s5_hl trig v(IS5) val=$&half rise=1 targ v(O_NOR_10_S5) val=$&half fall=1
meas tran d_nor_10_s5_lh trig v(IS5) val=$&half fall=1 targ v(O_NOR_10_S5) val=$&half rise=1
meas tran t_nor_10_s5_f trig v(O_NOR_10_S5) val=$&high fall=1 targ v(O_NOR_10_S5) val=$&low fall=1
meas tran t_nor_10_s5_r trig v(O_NOR_10_S5) val=$&low rise=1 targ v(O_NOR_10_S5) val=$&high rise=1
meas tran d_nor_20_s1_hl trig v(IS1) val=$&half rise=1 targ v(O_NOR_20_S1) val=$&half fall=1
meas tran d_nor_20_s1_lh trig v(IS1) val=$&half fall=1 targ v(O_NOR_20_S1) val=$&half rise=1
meas tran t_nor_20_s1_f trig v(O_NOR_20_S1) val=$&high fall=1 targ v(O_NOR_20_S1) val=$&low fall=1
meas tran t_nor_20_s1_r trig v(O_NOR_20_S1) val=$&low rise=1 targ v(O_NOR_20_S1) val=$&high rise=1
meas tran d_nor_20_s5_hl trig v(IS5) val=$&half rise=1 targ v(O_NOR_20_S5) val=$&half fall=1
meas tran d_nor_20_s5_lh trig v(IS5) val=$&half fall=1 targ v(O_NOR_20_S5) val=$&half rise=1
meas tran t_nor_20_s5_f trig v(O_NOR_20_S5) val=$&high fall=1 targ v(O_NOR_20_S5) val=$&low fall=1
meas tran t_nor_20_s5_r trig v(O_NOR_20_S5) val=$&low rise=1 targ v(O_NOR_20_S5) val=$&high rise=1
meas tran d_dly1_2_s1_hl trig v(IS1) val=$&half rise=1 targ v(O_DLY1_2_S1) val=$&half fall=1
meas tran d_dly1_2_s1_lh trig v(IS1) val=$&half fall=1 targ v(O_DLY1_2_S1) val=$&half rise=1
meas tran t_dly1_2_s1_f trig v(O_DLY1_2_S1) val=$&high fall=1 targ v(O_DLY1_2_S1) val=$&low fall=1
meas tran t_dly1_2_s1_r trig v(O_DLY1_2_S1) val=$&low rise=1 targ v(O_DLY1_2_S1) val=$&high rise=1
meas tran d_dly1_2_s5_hl trig v(IS5) val=$&half rise=1 targ v(O_DLY1_2_S5) val=$&half fall=1
meas tran d_dly1_2_s5_lh trig v(IS5) val=$&half fall=1 targ v(O_DLY1_2_S5) val=$&half rise=1
meas tran t_dly1_2_s5_f trig v(O_DLY1_2_S5) val=$&high fall=1 targ v(O_DLY1_2_S5) val=$&low fall=1
meas tran t_dly1_2_s5_r trig v(O_DLY1_2_S5) val=$&low rise=1 targ v(O_DLY1_2_S5) val=$&high rise=1
meas tran d_dly1_5_s1_hl trig v(IS1) val=$&half rise=1 targ v(O_DLY1_5_S1) val=$&half fall=1
meas tran d_dly1_5_s1_lh trig v(IS1) val=$&half fall=1 targ v(O_DLY1_5_S1) val=$&half rise=1
meas tran t_dly1_5_s1_f trig v(O_DLY1_5_S1) val=$&high fall=1 targ v(O_DLY1_5_S1) val=$&low fall=1
meas tran t_dly1_5_s1_r trig v(O_DLY1_5_S1) val=$&low rise=1 targ v(O_DLY1_5_S1) val=$&high rise=1
meas tran d_dly1_5_s5_hl trig v(IS5) val=$&half rise=1 targ v(O_DLY1_5_S5) val=$&half fall=1
meas tran d_dly1_5_s5_lh trig v(IS5) val=$&half fall=1 targ v(O_DLY1_5_S5) val=$&half rise=1
meas tran t_dly1_5_s5_f trig v(O_DLY1_5_S5) val=$&high fall=1 targ v(O_DLY1_5_S5) val=$&low fall=1
meas tran t_dly1_5_s5_r trig v(O_DLY1_5_S5) val=$&low rise=1 targ v(O_DLY1_5_S5) val=$&high rise=1
meas tran d_dly1_10_s1_hl trig v(IS1) val=$&half rise=1 targ v(O_DLY1_10_S1) val=$&half fall=1
meas tran d_dly1_10_s1_lh trig v(IS1) val=$&half fall=1 targ v(O_DLY1_10_S1) val=$&half rise=1
meas tran t_dly1_10_s1_f trig v(O_DLY1_10_S1) val=$&high fall=1 targ v(O_DLY1_10_S1) val=$&low fall=1
meas tran t_dly1_10_s1_r trig v(O_DLY1_10_S1) val=$&low rise=1 targ v(O_DLY1_10_S1) val=$&high rise=1
meas tran d_dly1_10_s5_hl trig v(IS5) val=$&half rise=1 targ v(O_DLY1_10_S5) val=$&half fall=1
meas tran d_dly1_10_s5_lh trig v(IS5) val=$&half fall=1 targ v(O_DLY1_10_S5) val=$&half rise=1
meas tran t_dly1_10_s5_f trig v(O_DLY1_10_S5) val=$&high fall=1 targ v(O_DLY1_10_S5) val=$&low fall=1
meas tran t_dly1_10_s5_r trig v(O_DLY1_10_S5) val=$&low rise=1 targ v(O_DLY1_10_S5) val=$&high rise=1
meas tran d_dly125_2_s1_hl trig v(IS1) val=$&half rise=1 targ v(O_DLY125_2_S1) val=$&half fall=1
meas tran d_dly125_2_s1_lh trig v(IS1) val=$&half fall=1 targ v(O_DLY125_2_S1) val=$&half rise=1
meas tran t_dly125_2_s1_f trig v(O_DLY125_2_S1) val=$&high fall=1 targ v(O_DLY125_2_S1) val=$&low fall=1
meas tran t_dly125_2_s1_r trig v(O_DLY125_2_S1) val=$&low rise=1 targ v(O_DLY125_2_S1) val=$&high rise=1
meas tran d_dly125_2_s5_hl trig v(IS5) val=$&half rise=1 targ v(O_DLY125_2_S5) val=$&half fall=1
meas tran d_dly125_2_s5_lh trig v(IS5) val=$&half fall=1 targ v(O_DLY125_2_S5) val=$&half rise=1
meas tran t_dly125_2_s5_f trig v(O_DLY125_2_S5) val=$&high fall=1 targ v(O_DLY125_2_S5) val=$&low fall=1
meas tran t_dly125_2_s5_r trig v(O_DLY125_2_S5) val=$&low rise=1 targ v(O_DLY125_2_S5) val=$&high rise=1
meas tran d_dly125_5_s1_hl trig v(IS1) val=$&half rise=1 targ v(O_DLY125_5_S1) val=$&half fall=1
meas tran d_dly125_5_s1_lh trig v(IS1) val=$&half fall=1 targ v(O_DLY125_5_S1) val=$&half rise=1
meas tran t_dly125_5_s1_f trig v(O_DLY125_5_S1) val=$&high fall=1 targ v(O_DLY125_5_S1) val=$&low fall=1
meas tran t_dly125_5_s1_r trig v(O_DLY125_5_S1) val=$&low rise=1 targ v(O_DLY125_5_S1) val=$&high rise=1
meas tran d_dly125_5_s5_hl trig v(IS5) val=$&half rise=1 targ v(O_DLY125_5_S5) val=$&half fall=1
meas tran d_dly125_5_s5_lh trig v(IS5) val=$&half fall=1 targ v(O_DLY125_5_S5) val=$&half rise=1
meas tran t_dly125_5_s5_f trig v(O_DLY125_5_S5) val=$&high fall=1 targ v(O_DLY125_5_S5) val=$&low fall=1
meas tran t_dly125_5_s5_r trig v(O_DLY125_5_S5) val=$&low rise=1 targ v(O_DLY125_5_S5) val=$&high rise=1
meas tran d_dly125_10_s1_hl trig v(IS1) val=$&half rise=1 targ v(O_DLY125_10_S1) val=$&half fall=1
meas tran d_dly125_10_s1_lh trig v(IS1) val=$&half fall=1 targ v(O_DLY125_10_S1) val=$&half rise=1
meas tran t_dly125_10_s1_f trig v(O_DLY125_10_S1) val=$&high fall=1 targ v(O_DLY125_10_S1) val=$&low fall=1
meas tran t_dly125_10_s1_r trig v(O_DLY125_10_S1) val=$&low rise=1 targ v(O_DLY125_10_S1) val=$&high rise=1
meas tran d_dly125_10_s5_hl trig v(IS5) val=$&half rise=1 targ v(O_DLY125_10_S5) val=$&half fall=1
meas tran d_dly125_10_s5_lh trig v(IS5) val=$&half fall=1 targ v(O_DLY125_10_S5) val=$&half rise=1
meas tran t_dly125_10_s5_f trig v(O_DLY125_10_S5) val=$&high fall=1 targ v(O_DLY125_10_S5) val=$&low fall=1
meas tran t_dly125_10_s5_r trig v(O_DLY125_10_S5) val=$&low rise=1 targ v(O_DLY125_10_S5) val=$&high rise=1
meas tran d_pre_30_s1_hl trig v(IS1) val=$&half rise=1 targ v(O_PRE_30_S1) val=$&half fall=1
meas tran d_pre_30_s1_lh trig v(IS1) val=$&half fall=1 targ v(O_PRE_30_S1) val=$&half rise=1
meas tran t_pre_30_s1_f trig v(O_PRE_30_S1) val=$&high fall=1 targ v(O_PRE_30_S1) val=$&low fall=1
meas tran t_pre_30_s1_r trig v(O_PRE_30_S1) val=$&low rise=1 targ v(O_PRE_30_S1) val=$&high rise=1
meas tran d_pre_30_s5_hl trig v(IS5) val=$&half rise=1 targ v(O_PRE_30_S5) val=$&half fall=1
meas tran d_pre_30_s5_lh trig v(IS5) val=$&half fall=1 targ v(O_PRE_30_S5) val=$&half rise=1
meas tran t_pre_30_s5_f trig v(O_PRE_30_S5) val=$&high fall=1 targ v(O_PRE_30_S5) val=$&low fall=1
meas tran t_pre_30_s5_r trig v(O_PRE_30_S5) val=$&low rise=1 targ v(O_PRE_30_S5) val=$&high rise=1
meas tran d_pre_60_s1_hl trig v(IS1) val=$&half rise=1 targ v(O_PRE_60_S1) val=$&half fall=1
meas tran d_pre_60_s1_lh trig v(IS1) val=$&half fall=1 targ v(O_PRE_60_S1) val=$&half rise=1
meas tran t_pre_60_s1_f trig v(O_PRE_60_S1) val=$&high fall=1 targ v(O_PRE_60_S1) val=$&low fall=1
meas tran t_pre_60_s1_r trig v(O_PRE_60_S1) val=$&low rise=1 targ v(O_PRE_60_S1) val=$&high rise=1
meas tran d_pre_60_s5_hl trig v(IS5) val=$&half rise=1 targ v(O_PRE_60_S5) val=$&half fall=1
meas tran d_pre_60_s5_lh trig v(IS5) val=$&half fall=1 targ v(O_PRE_60_S5) val=$&half rise=1
meas tran t_pre_60_s5_f trig v(O_PRE_60_S5) val=$&high fall=1 targ v(O_PRE_60_S5) val=$&low fall=1
meas tran t_pre_60_s5_r trig v(O_PRE_60_S5) val=$&low rise=1 targ v(O_PRE_60_S5) val=$&high rise=1
meas tran d_pre_120_s1_hl trig v(IS1) val=$&half rise=1 targ v(O_PRE_120_S1) val=$&half fall=1
meas tran d_pre_120_s1_lh trig v(IS1) val=$&half fall=1 targ v(O_PRE_120_S1) val=$&half rise=1
meas tran t_pre_120_s1_f trig v(O_PRE_120_S1) val=$&high fall=1 targ v(O_PRE_120_S1) val=$&low fall=1
meas tran t_pre_120_s1_r trig v(O_PRE_120_S1) val=$&low rise=1 targ v(O_PRE_120_S1) val=$&high rise=1
meas tran d_pre_120_s5_hl trig v(IS5) val=$&half rise=1 targ v(O_PRE_120_S5) val=$&half fall=1
meas tran d_pre_120_s5_lh trig v(IS5) val=$&half fall=1 targ v(O_PRE_120_S5) val=$&half rise=1
meas tran t_pre_120_s5_f trig v(O_PRE_120_S5) val=$&high fall=1 targ v(O_PRE_120_S5) val=$&low fall=1
meas tran t_pre_120_s5_r trig v(O_PRE_120_S5) val=$&low rise=1 targ v(O_PRE_120_S5) val=$&high rise=1
meas tran d_drv_300_s1_hl trig v(IS1) val=$&half rise=1 targ v(O_DRV_300_S1) val=$&half fall=1
meas tran d_drv_300_s1_lh trig v(IS1) val=$&half fall=1 targ v(O_DRV_300_S1) val=$&half rise=1
meas tran t_drv_300_s1_f trig v(O_DRV_300_S1) val=$&high fall=1 targ v(O_DRV_300_S1) val=$&low fall=1
meas tran t_drv_300_s1_r trig v(O_DRV_300_S1) val=$&low rise=1 targ v(O_DRV_300_S1) val=$&high rise=1
meas tran d_drv_300_s5_hl trig v(IS5) val=$&half rise=1 targ v(O_DRV_300_S5) val=$&half fall=1
meas tran d_drv_300_s5_lh trig v(IS5) val=$&half fall=1 targ v(O_DRV_300_S5) val=$&half rise=1
meas tran t_drv_300_s5_f trig v(O_DRV_300_S5) val=$&high fall=1 targ v(O_DRV_300_S5) val=$&low fall=1
meas tran t_drv_300_s5_r trig v(O_DRV_300_S5) val=$&low rise=1 targ v(O_DRV_300_S5) val=$&high rise=1
meas tran d_drv_1000_s1_hl trig v(IS1) val=$&half rise=1 targ v(O_DRV_1000_S1) val=$&half fall=1
meas tran d_drv_1000_s1_lh trig v(IS1) val=$&half fall=1 targ v(O_DRV_1000_S1) val=$&half rise=1
meas tran t_drv_1000_s1_f trig v(O_DRV_1000_S1) val=$&high fall=1 targ v(O_DRV_1000_S1) val=$&low fall=1
meas tran t_drv_1000_s1_r trig v(O_DRV_1000_S1) val=$&low rise=1 targ v(O_DRV_1000_S1) val=$&high rise=1
meas tran d_drv_1000_s5_hl trig v(IS5) val=$&half rise=1 targ v(O_DRV_1000_S5) val=$&half fall=1
meas tran d_drv_1000_s5_lh trig v(IS5) val=$&half fall=1 targ v(O_DRV_1000_S5) val=$&half rise=1
meas tran t_drv_1000_s5_f trig v(O_DRV_1000_S5) val=$&high fall=1 targ v(O_DRV_1000_S5) val=$&low fall=1
meas tran t_drv_1000_s5_r trig v(O_DRV_1000_S5) val=$&low rise=1 targ v(O_DRV_1000_S5) val=$&high rise=1
meas tran d_drv_2000_s1_hl trig v(IS1) val=$&half rise=1 targ v(O_DRV_2000_S1) val=$&half fall=1
meas tran d_drv_2000_s1_lh trig v(IS1) val=$&half fall=1 targ v(O_DRV_2000_S1) val=$&half rise=1
meas tran t_drv_2000_s1_f trig v(O_DRV_2000_S1) val=$&high fall=1 targ v(O_DRV_2000_S1) val=$&low fall=1
meas tran t_drv_2000_s1_r trig v(O_DRV_2000_S1) val=$&low rise=1 targ v(O_DRV_2000_S1) val=$&high rise=1
meas tran d_drv_2000_s5_hl trig v(IS5) val=$&half rise=1 targ v(O_DRV_2000_S5) val=$&half fall=1
meas tran d_drv_2000_s5_lh trig v(IS5) val=$&half fall=1 targ v(O_DRV_2000_S5) val=$&half rise=1
meas tran t_drv_2000_s5_f trig v(O_DRV_2000_S5) val=$&high fall=1 targ v(O_DRV_2000_S5) val=$&low fall=1
meas tran t_drv_2000_s5_r trig v(O_DRV_2000_S5) val=$&low rise=1 targ v(O_DRV_2000_S5) val=$&high rise=1
.endc
.end
