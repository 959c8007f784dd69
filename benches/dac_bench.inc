* DAC bench: bias, sampling gate and DAC as the converter drives them
* A 640 mV pixel step with the gate on gives the gain from pix to vs. The gate
* then opens and PUF, PDF and PUC fire with pix and the DAC nodes floating, as
* in a search: two full firings of PUF and of PDF, then 16 of PUC.

.func bit(value, index) {floor(value / pow(2, index)) - 2 * floor(value / pow(2, index + 1))}

* supplies and reference
vvdd vdd 0 {vdd}
vvddb vddb 0 {vdd}
iiref iref 0 1u

* bench pixel behind 20 kOhm and a 2 pF column
vcol colsrc 0 pwl(0 1.1 0.8u 1.1 0.9u 0.46)
rcol colsrc col 20k
ccol col 0 2p

* controls, each through a kit inverter from its inverted level
vtg tg_n 0 pwl(0 0 1.4u 0 1.401u {vdd})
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
vinj_puf inj_puf_n 0 pwl(
+ 0 {vdd}
+ 1507n {vdd} 1508n {vdd * (1 - fire)} 1569n {vdd * (1 - fire)} 1570n {vdd}
+ 1632n {vdd} 1633n {vdd * (1 - fire)} 1694n {vdd * (1 - fire)} 1695n {vdd})
xiinjpuf inj_puf_n 0 0 vddb vddb inj_puf sky130_fd_sc_hd__inv_2
vinj_pdf inj_pdf_n 0 pwl(
+ 0 {vdd}
+ 1757n {vdd} 1758n {vdd * (1 - fire)} 1819n {vdd * (1 - fire)} 1820n {vdd}
+ 1882n {vdd} 1883n {vdd * (1 - fire)} 1944n {vdd * (1 - fire)} 1945n {vdd})
xiinjpdf inj_pdf_n 0 0 vddb vddb inj_pdf sky130_fd_sc_hd__inv_2
vinj_puc inj_puc_n 0 pwl(
+ 0 {vdd}
+ 2007n {vdd} 2008n {vdd * (1 - fire)} 2069n {vdd * (1 - fire)} 2070n {vdd}
+ 2132n {vdd} 2133n {vdd * (1 - fire)} 2194n {vdd * (1 - fire)} 2195n {vdd}
+ 2257n {vdd} 2258n {vdd * (1 - fire)} 2319n {vdd * (1 - fire)} 2320n {vdd}
+ 2382n {vdd} 2383n {vdd * (1 - fire)} 2444n {vdd * (1 - fire)} 2445n {vdd}
+ 2507n {vdd} 2508n {vdd * (1 - fire)} 2569n {vdd * (1 - fire)} 2570n {vdd}
+ 2632n {vdd} 2633n {vdd * (1 - fire)} 2694n {vdd * (1 - fire)} 2695n {vdd}
+ 2757n {vdd} 2758n {vdd * (1 - fire)} 2819n {vdd * (1 - fire)} 2820n {vdd}
+ 2882n {vdd} 2883n {vdd * (1 - fire)} 2944n {vdd * (1 - fire)} 2945n {vdd}
+ 3007n {vdd} 3008n {vdd * (1 - fire)} 3069n {vdd * (1 - fire)} 3070n {vdd}
+ 3132n {vdd} 3133n {vdd * (1 - fire)} 3194n {vdd * (1 - fire)} 3195n {vdd}
+ 3257n {vdd} 3258n {vdd * (1 - fire)} 3319n {vdd * (1 - fire)} 3320n {vdd}
+ 3382n {vdd} 3383n {vdd * (1 - fire)} 3444n {vdd * (1 - fire)} 3445n {vdd}
+ 3507n {vdd} 3508n {vdd * (1 - fire)} 3569n {vdd * (1 - fire)} 3570n {vdd}
+ 3632n {vdd} 3633n {vdd * (1 - fire)} 3694n {vdd * (1 - fire)} 3695n {vdd}
+ 3757n {vdd} 3758n {vdd * (1 - fire)} 3819n {vdd * (1 - fire)} 3820n {vdd}
+ 3882n {vdd} 3883n {vdd * (1 - fire)} 3944n {vdd * (1 - fire)} 3945n {vdd})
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

* bias, sampling gate, vs reset switch and DAC
xbias vdd 0 iref ntail vbn vbp vcm vpc cisar_bias
xtg vdd 0 col pix tg tg_b cisar_tgate
xaz vdd 0 vcm vs az az_b vcm cisar_tswitch
cvsload vs 0 15f
xdac vdd 0 vs pix inj_puc inj_puf inj_pdf
+ hi hi hi hi hi hi hi hi hi hi hi hi
+ pre pre_b pre pre_b
+ cpuc0 cpuc1 cpuc2 cpuc3 cpuc4 cpuc5 cpuc6
+ cpuf0 cpuf1 cpuf2 cpuf3 cpuf4 cpuf5 cpuf6
+ cpdf0 cpdf1 cpdf2 cpdf3 cpdf4 cpdf5 cpdf6
+ vbn vbp vpc vcm cisar_dac
