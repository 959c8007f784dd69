cisar model parameters from the DAC at the corner's trim

* include
.include ../spice/cisar_dac.spice
.include ../spice/cisar_comparator.spice
.include ../trim/codes.spice

* parameters
.param vdd=1.8
.param trim_corner=0
.param fire=1

.func bit(value, index) {floor(value / pow(2, index)) - 2 * floor(value / pow(2, index + 1))}

* supplies and reference
vvdd vdd 0 {vdd}
vvddb vddb 0 {vdd}
iiref iref 0 1u

* bench pixel behind 20 kOhm and a 2 pF column
vcol colsrc 0 pwl(0 1.1 4.8u 1.1 4.9u 0.46)
rcol colsrc col 20k
ccol col 0 2p

* controls, each through a kit inverter from its inverted level
* The TG is on for the reset sample, off for the firings at the trip point,
* and on again from 4.4 us to 5.4 us for the pixel step.
vtg tg_n 0 pwl(0 0 0.7u 0 0.701u {vdd} 4.4u {vdd} 4.401u 0 5.4u 0 5.401u {vdd})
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
* clock is in the converter. Cycles 0 to 20 from 0.75 us are the trim search's:
* four PDF firings to 32 LSB below the AZ level, then 8 PUF, 8 PDF and one PUC
* firing across the trip point. Cycles 21 to 24 fire the PDF select groups of
* 4, 2, 1 and 1 cells alone, and cycles 25 to 28 the PUF groups in the same
* order. After the pixel step, 16 PUC firings run from 5.5 us.
vinj_puf inj_puf_n 0 pwl(
+ 0 {vdd}
+ 1253n {vdd} 1254n {vdd * (1 - fire)} 1316n {vdd * (1 - fire)} 1317n {vdd}
+ 1378n {vdd} 1379n {vdd * (1 - fire)} 1441n {vdd * (1 - fire)} 1442n {vdd}
+ 1503n {vdd} 1504n {vdd * (1 - fire)} 1566n {vdd * (1 - fire)} 1567n {vdd}
+ 1628n {vdd} 1629n {vdd * (1 - fire)} 1691n {vdd * (1 - fire)} 1692n {vdd}
+ 1753n {vdd} 1754n {vdd * (1 - fire)} 1816n {vdd * (1 - fire)} 1817n {vdd}
+ 1878n {vdd} 1879n {vdd * (1 - fire)} 1941n {vdd * (1 - fire)} 1942n {vdd}
+ 2003n {vdd} 2004n {vdd * (1 - fire)} 2066n {vdd * (1 - fire)} 2067n {vdd}
+ 2128n {vdd} 2129n {vdd * (1 - fire)} 2191n {vdd * (1 - fire)} 2192n {vdd}
+ 3878n {vdd} 3879n {vdd * (1 - fire)} 3941n {vdd * (1 - fire)} 3942n {vdd}
+ 4003n {vdd} 4004n {vdd * (1 - fire)} 4066n {vdd * (1 - fire)} 4067n {vdd}
+ 4128n {vdd} 4129n {vdd * (1 - fire)} 4191n {vdd * (1 - fire)} 4192n {vdd}
+ 4253n {vdd} 4254n {vdd * (1 - fire)} 4316n {vdd * (1 - fire)} 4317n {vdd})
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
+ 3128n {vdd} 3129n {vdd * (1 - fire)} 3191n {vdd * (1 - fire)} 3192n {vdd}
+ 3378n {vdd} 3379n {vdd * (1 - fire)} 3441n {vdd * (1 - fire)} 3442n {vdd}
+ 3503n {vdd} 3504n {vdd * (1 - fire)} 3566n {vdd * (1 - fire)} 3567n {vdd}
+ 3628n {vdd} 3629n {vdd * (1 - fire)} 3691n {vdd * (1 - fire)} 3692n {vdd}
+ 3753n {vdd} 3754n {vdd * (1 - fire)} 3816n {vdd * (1 - fire)} 3817n {vdd})
xiinjpdf inj_pdf_n 0 0 vddb vddb inj_pdf sky130_fd_sc_hd__inv_2
vinj_puc inj_puc_n 0 pwl(
+ 0 {vdd}
+ 3253n {vdd} 3254n {vdd * (1 - fire)} 3316n {vdd * (1 - fire)} 3317n {vdd}
+ 5503n {vdd} 5504n {vdd * (1 - fire)} 5566n {vdd * (1 - fire)} 5567n {vdd}
+ 5628n {vdd} 5629n {vdd * (1 - fire)} 5691n {vdd * (1 - fire)} 5692n {vdd}
+ 5753n {vdd} 5754n {vdd * (1 - fire)} 5816n {vdd * (1 - fire)} 5817n {vdd}
+ 5878n {vdd} 5879n {vdd * (1 - fire)} 5941n {vdd * (1 - fire)} 5942n {vdd}
+ 6003n {vdd} 6004n {vdd * (1 - fire)} 6066n {vdd * (1 - fire)} 6067n {vdd}
+ 6128n {vdd} 6129n {vdd * (1 - fire)} 6191n {vdd * (1 - fire)} 6192n {vdd}
+ 6253n {vdd} 6254n {vdd * (1 - fire)} 6316n {vdd * (1 - fire)} 6317n {vdd}
+ 6378n {vdd} 6379n {vdd * (1 - fire)} 6441n {vdd * (1 - fire)} 6442n {vdd}
+ 6503n {vdd} 6504n {vdd * (1 - fire)} 6566n {vdd * (1 - fire)} 6567n {vdd}
+ 6628n {vdd} 6629n {vdd * (1 - fire)} 6691n {vdd * (1 - fire)} 6692n {vdd}
+ 6753n {vdd} 6754n {vdd * (1 - fire)} 6816n {vdd * (1 - fire)} 6817n {vdd}
+ 6878n {vdd} 6879n {vdd * (1 - fire)} 6941n {vdd * (1 - fire)} 6942n {vdd}
+ 7003n {vdd} 7004n {vdd * (1 - fire)} 7066n {vdd * (1 - fire)} 7067n {vdd}
+ 7128n {vdd} 7129n {vdd * (1 - fire)} 7191n {vdd * (1 - fire)} 7192n {vdd}
+ 7253n {vdd} 7254n {vdd * (1 - fire)} 7316n {vdd * (1 - fire)} 7317n {vdd}
+ 7378n {vdd} 7379n {vdd * (1 - fire)} 7441n {vdd * (1 - fire)} 7442n {vdd})
xiinjpuc inj_puc_n 0 0 vddb vddb inj_puc sky130_fd_sc_hd__inv_2

* select groups, all selected outside the group firings
vsel_puf0 sel_puf_n0 0 pwl(0 0 3845n 0 3846n {vdd} 4095n {vdd} 4096n 0 4220n 0 4221n {vdd} 4345n {vdd} 4346n 0)
xiselpuf0 sel_puf_n0 0 0 vddb vddb sel_puf0 sky130_fd_sc_hd__inv_1
vsel_puf1 sel_puf_n1 0 pwl(0 0 3845n 0 3846n {vdd} 4220n {vdd} 4221n 0)
xiselpuf1 sel_puf_n1 0 0 vddb vddb sel_puf1 sky130_fd_sc_hd__inv_1
vsel_puf2 sel_puf_n2 0 pwl(0 0 3845n 0 3846n {vdd} 3970n {vdd} 3971n 0 4095n 0 4096n {vdd} 4345n {vdd} 4346n 0)
xiselpuf2 sel_puf_n2 0 0 vddb vddb sel_puf2 sky130_fd_sc_hd__inv_1
vsel_puf3 sel_puf_n3 0 pwl(0 0 3970n 0 3971n {vdd} 4345n {vdd} 4346n 0)
xiselpuf3 sel_puf_n3 0 0 vddb vddb sel_puf3 sky130_fd_sc_hd__inv_1
vsel_pdf0 sel_pdf_n0 0 pwl(0 0 3345n 0 3346n {vdd} 3595n {vdd} 3596n 0 3720n 0 3721n {vdd} 3845n {vdd} 3846n 0)
xiselpdf0 sel_pdf_n0 0 0 vddb vddb sel_pdf0 sky130_fd_sc_hd__inv_1
vsel_pdf1 sel_pdf_n1 0 pwl(0 0 3345n 0 3346n {vdd} 3720n {vdd} 3721n 0)
xiselpdf1 sel_pdf_n1 0 0 vddb vddb sel_pdf1 sky130_fd_sc_hd__inv_1
vsel_pdf2 sel_pdf_n2 0 pwl(0 0 3345n 0 3346n {vdd} 3470n {vdd} 3471n 0 3595n 0 3596n {vdd} 3845n {vdd} 3846n 0)
xiselpdf2 sel_pdf_n2 0 0 vddb vddb sel_pdf2 sky130_fd_sc_hd__inv_1
vsel_pdf3 sel_pdf_n3 0 pwl(0 0 3470n 0 3471n {vdd} 3845n {vdd} 3846n 0)
xiselpdf3 sel_pdf_n3 0 0 vddb vddb sel_pdf3 sky130_fd_sc_hd__inv_1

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
+ hi hi hi hi sel_puf0 sel_puf1 sel_puf2 sel_puf3 sel_pdf0 sel_pdf1 sel_pdf2 sel_pdf3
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

.control
set num_threads=1
* print the samples to 10 digits, because a single cell moves vs by about 0.3 mV
set numdgt=10
save vs pix xdac.puc xdac.puf xdac.pdf
tran 2n 7.5u

* sample the precharged DAC nodes
meas tran puc_pre find v(xdac.puc) at=0.55u
meas tran puf_pre find v(xdac.puf) at=0.55u
meas tran pdf_pre find v(xdac.pdf) at=0.55u
print puc_pre puf_pre pdf_pre

* sample every node 5 ns before each cycle at the trip point
foreach n 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29
  let t = 745n + $n * 125n
  meas tran vs_$n find v(vs) at=$&t
  meas tran pix_$n find v(pix) at=$&t
  meas tran puc_$n find v(xdac.puc) at=$&t
  meas tran puf_$n find v(xdac.puf) at=$&t
  meas tran pdf_$n find v(xdac.pdf) at=$&t
  print vs_$n pix_$n puc_$n puf_$n pdf_$n
end

* sample the pixel step with the TG on
meas tran vs0 find v(vs) at=4.75u
meas tran vs1 find v(vs) at=5.35u
meas tran pix0 find v(pix) at=4.75u
meas tran pix1 find v(pix) at=5.35u
meas tran pucs0 find v(xdac.puc) at=4.75u
meas tran pucs1 find v(xdac.puc) at=5.35u
print vs0 vs1 pix0 pix1 pucs0 pucs1

* sample vs and PUC before each of the 16 coarse firings and after the last
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let t = 5.495u + $k * 125n
  meas tran vc_$k find v(vs) at=$&t
  meas tran pc_$k find v(xdac.puc) at=$&t
  print vc_$k pc_$k
end
.endc
.end
