* DAC bench with the comparator as the load

.func bit(value, index) {floor(value / pow(2, index)) - 2 * floor(value / pow(2, index + 1))}

* supplies and reference
vvdd vdd 0 {vdd}
vvddb vddb 0 {vdd}
iiref iref 0 1u

* bench pixel behind 20 kOhm and a 2 pF column
vcol colsrc 0 pwl(0 1.1 3.8u 1.1 3.9u 0.46)
rcol colsrc col 20k
ccol col 0 2p

* controls, each through a kit inverter from its inverted level
* The TG is on for the reset sample, off for the trim firings, and on again
* from 3.4 us to 4.4 us for the pixel step.
vtg tg_n 0 pwl(0 0 0.7u 0 0.701u {vdd} 3.4u {vdd} 3.401u 0 4.4u 0 4.401u {vdd})
xitg tg_n 0 0 vddb vddb tg sky130_fd_sc_hd__inv_2
xitgb tg 0 0 vddb vddb tg_b sky130_fd_sc_hd__inv_2
vaz az_n 0 pwl(0 0 0.65u 0 0.651u {vdd})
xiaz az_n 0 0 vddb vddb az sky130_fd_sc_hd__inv_2
xiazb az 0 0 vddb vddb az_b sky130_fd_sc_hd__inv_2
vpre pre_n 0 pwl(0 0 0.6u 0 0.601u {vdd})
xipre pre_n 0 0 vddb vddb pre sky130_fd_sc_hd__inv_2
xipreb pre 0 0 vddb vddb pre_b sky130_fd_sc_hd__inv_2
vsel sel_n 0 0
xisel sel_n 0 0 vddb vddb hi sky130_fd_sc_hd__inv_2
vidle idle_n 0 {vdd}
xiidle idle_n 0 0 vddb vddb lo sky130_fd_sc_hd__inv_1

* pout reset from the release on
* prst is held high from the release on, so pout stays at its reset level
* through every firing and every measurement below. Between pulses, as in the
* converter, pout would swing with the residue and kick vs through the input
* pair's gate-drain capacitance.
vprst prst_n 0 pwl(0 {vdd} 0.7u {vdd} 0.701u 0)
xiprst prst_n 0 0 vddb vddb prst sky130_fd_sc_hd__inv_1

* firings with pix and the DAC nodes floating
* Each strobe is high from 4 ns to 66 ns into its 125 ns cycle, as the delayed
* clock is in the converter. The cycles start at 0.75 us: four full PDF firings
* take vs 32 LSB below the AZ level, as the centring does, then 8 PUF, 8 PDF and
* one PUC firing span the same 64 LSB around the trip point. After the pixel
* step, 16 PUC firings run from 4.5 us.
vinj_puf inj_puf_n 0 pwl(
+ 0 {vdd}
+ 1253n {vdd} 1254n {vdd * (1 - fire)} 1316n {vdd * (1 - fire)} 1317n {vdd}
+ 1378n {vdd} 1379n {vdd * (1 - fire)} 1441n {vdd * (1 - fire)} 1442n {vdd}
+ 1503n {vdd} 1504n {vdd * (1 - fire)} 1566n {vdd * (1 - fire)} 1567n {vdd}
+ 1628n {vdd} 1629n {vdd * (1 - fire)} 1691n {vdd * (1 - fire)} 1692n {vdd}
+ 1753n {vdd} 1754n {vdd * (1 - fire)} 1816n {vdd * (1 - fire)} 1817n {vdd}
+ 1878n {vdd} 1879n {vdd * (1 - fire)} 1941n {vdd * (1 - fire)} 1942n {vdd}
+ 2003n {vdd} 2004n {vdd * (1 - fire)} 2066n {vdd * (1 - fire)} 2067n {vdd}
+ 2128n {vdd} 2129n {vdd * (1 - fire)} 2191n {vdd * (1 - fire)} 2192n {vdd})
xiinjpuf inj_puf_n 0 0 vddb vddb inj_puf sky130_fd_sc_hd__inv_2
vinj_pdf inj_pdf_n 0 pwl(
+ 0 {vdd}
+ 753n {vdd} 754n {vdd * (1 - fire)} 816n {vdd * (1 - fire)} 817n {vdd}
+ 878n {vdd} 879n {vdd * (1 - fire)} 941n {vdd * (1 - fire)} 942n {vdd}
+ 1003n {vdd} 1004n {vdd * (1 - fire)} 1066n {vdd * (1 - fire)} 1067n {vdd}
+ 1128n {vdd} 1129n {vdd * (1 - fire)} 1191n {vdd * (1 - fire)} 1192n {vdd}
+ 2253n {vdd} 2254n {vdd * (1 - fire)} 2316n {vdd * (1 - fire)} 2317n {vdd}
+ 2378n {vdd} 2379n {vdd * (1 - fire)} 2441n {vdd * (1 - fire)} 2442n {vdd}
+ 2503n {vdd} 2504n {vdd * (1 - fire)} 2566n {vdd * (1 - fire)} 2567n {vdd}
+ 2628n {vdd} 2629n {vdd * (1 - fire)} 2691n {vdd * (1 - fire)} 2692n {vdd}
+ 2753n {vdd} 2754n {vdd * (1 - fire)} 2816n {vdd * (1 - fire)} 2817n {vdd}
+ 2878n {vdd} 2879n {vdd * (1 - fire)} 2941n {vdd * (1 - fire)} 2942n {vdd}
+ 3003n {vdd} 3004n {vdd * (1 - fire)} 3066n {vdd * (1 - fire)} 3067n {vdd}
+ 3128n {vdd} 3129n {vdd * (1 - fire)} 3191n {vdd * (1 - fire)} 3192n {vdd})
xiinjpdf inj_pdf_n 0 0 vddb vddb inj_pdf sky130_fd_sc_hd__inv_2
vinj_puc inj_puc_n 0 pwl(
+ 0 {vdd}
+ 3253n {vdd} 3254n {vdd * (1 - fire)} 3316n {vdd * (1 - fire)} 3317n {vdd}
+ 4503n {vdd} 4504n {vdd * (1 - fire)} 4566n {vdd * (1 - fire)} 4567n {vdd}
+ 4628n {vdd} 4629n {vdd * (1 - fire)} 4691n {vdd * (1 - fire)} 4692n {vdd}
+ 4753n {vdd} 4754n {vdd * (1 - fire)} 4816n {vdd * (1 - fire)} 4817n {vdd}
+ 4878n {vdd} 4879n {vdd * (1 - fire)} 4941n {vdd * (1 - fire)} 4942n {vdd}
+ 5003n {vdd} 5004n {vdd * (1 - fire)} 5066n {vdd * (1 - fire)} 5067n {vdd}
+ 5128n {vdd} 5129n {vdd * (1 - fire)} 5191n {vdd * (1 - fire)} 5192n {vdd}
+ 5253n {vdd} 5254n {vdd * (1 - fire)} 5316n {vdd * (1 - fire)} 5317n {vdd}
+ 5378n {vdd} 5379n {vdd * (1 - fire)} 5441n {vdd * (1 - fire)} 5442n {vdd}
+ 5503n {vdd} 5504n {vdd * (1 - fire)} 5566n {vdd * (1 - fire)} 5567n {vdd}
+ 5628n {vdd} 5629n {vdd * (1 - fire)} 5691n {vdd * (1 - fire)} 5692n {vdd}
+ 5753n {vdd} 5754n {vdd * (1 - fire)} 5816n {vdd * (1 - fire)} 5817n {vdd}
+ 5878n {vdd} 5879n {vdd * (1 - fire)} 5941n {vdd * (1 - fire)} 5942n {vdd}
+ 6003n {vdd} 6004n {vdd * (1 - fire)} 6066n {vdd * (1 - fire)} 6067n {vdd}
+ 6128n {vdd} 6129n {vdd * (1 - fire)} 6191n {vdd * (1 - fire)} 6192n {vdd}
+ 6253n {vdd} 6254n {vdd * (1 - fire)} 6316n {vdd * (1 - fire)} 6317n {vdd}
+ 6378n {vdd} 6379n {vdd * (1 - fire)} 6441n {vdd * (1 - fire)} 6442n {vdd})
xiinjpuc inj_puc_n 0 0 vddb vddb inj_puc sky130_fd_sc_hd__inv_2

* trim bits
vcpuc0 cpuc_n0 0 {vdd * (1 - bit(cal_puc_code, 0))}
xicpuc0 cpuc_n0 0 0 vddb vddb cpuc0 sky130_fd_sc_hd__inv_1
vcpuc1 cpuc_n1 0 {vdd * (1 - bit(cal_puc_code, 1))}
xicpuc1 cpuc_n1 0 0 vddb vddb cpuc1 sky130_fd_sc_hd__inv_1
vcpuc2 cpuc_n2 0 {vdd * (1 - bit(cal_puc_code, 2))}
xicpuc2 cpuc_n2 0 0 vddb vddb cpuc2 sky130_fd_sc_hd__inv_1
vcpuc3 cpuc_n3 0 {vdd * (1 - bit(cal_puc_code, 3))}
xicpuc3 cpuc_n3 0 0 vddb vddb cpuc3 sky130_fd_sc_hd__inv_1
vcpuc4 cpuc_n4 0 {vdd * (1 - bit(cal_puc_code, 4))}
xicpuc4 cpuc_n4 0 0 vddb vddb cpuc4 sky130_fd_sc_hd__inv_1
vcpuc5 cpuc_n5 0 {vdd * (1 - bit(cal_puc_code, 5))}
xicpuc5 cpuc_n5 0 0 vddb vddb cpuc5 sky130_fd_sc_hd__inv_1
vcpuc6 cpuc_n6 0 {vdd * (1 - bit(cal_puc_code, 6))}
xicpuc6 cpuc_n6 0 0 vddb vddb cpuc6 sky130_fd_sc_hd__inv_1
vcpuf0 cpuf_n0 0 {vdd * (1 - bit(cal_puf_code, 0))}
xicpuf0 cpuf_n0 0 0 vddb vddb cpuf0 sky130_fd_sc_hd__inv_1
vcpuf1 cpuf_n1 0 {vdd * (1 - bit(cal_puf_code, 1))}
xicpuf1 cpuf_n1 0 0 vddb vddb cpuf1 sky130_fd_sc_hd__inv_1
vcpuf2 cpuf_n2 0 {vdd * (1 - bit(cal_puf_code, 2))}
xicpuf2 cpuf_n2 0 0 vddb vddb cpuf2 sky130_fd_sc_hd__inv_1
vcpuf3 cpuf_n3 0 {vdd * (1 - bit(cal_puf_code, 3))}
xicpuf3 cpuf_n3 0 0 vddb vddb cpuf3 sky130_fd_sc_hd__inv_1
vcpuf4 cpuf_n4 0 {vdd * (1 - bit(cal_puf_code, 4))}
xicpuf4 cpuf_n4 0 0 vddb vddb cpuf4 sky130_fd_sc_hd__inv_1
vcpuf5 cpuf_n5 0 {vdd * (1 - bit(cal_puf_code, 5))}
xicpuf5 cpuf_n5 0 0 vddb vddb cpuf5 sky130_fd_sc_hd__inv_1
vcpuf6 cpuf_n6 0 {vdd * (1 - bit(cal_puf_code, 6))}
xicpuf6 cpuf_n6 0 0 vddb vddb cpuf6 sky130_fd_sc_hd__inv_1
vcpdf0 cpdf_n0 0 {vdd * (1 - bit(cal_pdf_code, 0))}
xicpdf0 cpdf_n0 0 0 vddb vddb cpdf0 sky130_fd_sc_hd__inv_1
vcpdf1 cpdf_n1 0 {vdd * (1 - bit(cal_pdf_code, 1))}
xicpdf1 cpdf_n1 0 0 vddb vddb cpdf1 sky130_fd_sc_hd__inv_1
vcpdf2 cpdf_n2 0 {vdd * (1 - bit(cal_pdf_code, 2))}
xicpdf2 cpdf_n2 0 0 vddb vddb cpdf2 sky130_fd_sc_hd__inv_1
vcpdf3 cpdf_n3 0 {vdd * (1 - bit(cal_pdf_code, 3))}
xicpdf3 cpdf_n3 0 0 vddb vddb cpdf3 sky130_fd_sc_hd__inv_1
vcpdf4 cpdf_n4 0 {vdd * (1 - bit(cal_pdf_code, 4))}
xicpdf4 cpdf_n4 0 0 vddb vddb cpdf4 sky130_fd_sc_hd__inv_1
vcpdf5 cpdf_n5 0 {vdd * (1 - bit(cal_pdf_code, 5))}
xicpdf5 cpdf_n5 0 0 vddb vddb cpdf5 sky130_fd_sc_hd__inv_1
vcpdf6 cpdf_n6 0 {vdd * (1 - bit(cal_pdf_code, 6))}
xicpdf6 cpdf_n6 0 0 vddb vddb cpdf6 sky130_fd_sc_hd__inv_1

* bias, sampling gate and DAC
xbias vdd 0 iref ntail vbn vbp vcm vpc cisar_bias
xtg vdd 0 col pix tg tg_b cisar_tgate
xdac vdd 0 vs pix inj_puc inj_puf inj_pdf
+ hi hi hi hi hi hi hi hi hi hi hi hi
+ pre pre_b pre pre_b
+ cpuc0 cpuc1 cpuc2 cpuc3 cpuc4 cpuc5 cpuc6
+ cpuf0 cpuf1 cpuf2 cpuf3 cpuf4 cpuf5 cpuf6
+ cpdf0 cpdf1 cpdf2 cpdf3 cpdf4 cpdf5 cpdf6
+ vbn vbp vpc vcm cisar_dac

* comparator on vs, its latch idle
* AZ closes pout onto vs and vr onto the reference node, so vs starts from the
* level that the converter's auto-zero leaves on it.
xcmp vdd 0 vs vr vcm az az_b prst lo cmp ntail cisar_comparator
xlcmp cmp 0 0 vddb vddb nc_cmp sky130_fd_sc_hd__inv_1
