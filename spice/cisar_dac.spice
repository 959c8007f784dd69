* cisar_dac charge-injection DAC core

.subckt cisar_dac vdd vss vs pix inj_puc inj_puf inj_pdf
+ sel_puc_0 sel_puc_1 sel_puc_2 sel_puc_3
+ sel_puf_0 sel_puf_1 sel_puf_2 sel_puf_3
+ sel_pdf_0 sel_pdf_1 sel_pdf_2 sel_pdf_3
+ pre_puc pre_puc_b pre_fine pre_fine_b
+ cal_puc_0 cal_puc_1 cal_puc_2 cal_puc_3 cal_puc_4 cal_puc_5 cal_puc_6
+ cal_puf_0 cal_puf_1 cal_puf_2 cal_puf_3 cal_puf_4 cal_puf_5 cal_puf_6
+ cal_pdf_0 cal_pdf_1 cal_pdf_2 cal_pdf_3 cal_pdf_4 cal_pdf_5 cal_pdf_6
+ vbn vbp vpc vcm

* strobe buffers
* Each set's steering gates take their strobe from a local inverter pair, so the
* edges they see, and with them the charge per firing, do not depend on the cell
* that drives the strobe from outside.
xinjpuca inj_puc vss vss vdd vdd inj_puc_b sky130_fd_sc_hd__inv_2
xinjpucb inj_puc_b vss vss vdd vdd inj_puc_i sky130_fd_sc_hd__inv_2
xinjpufa inj_puf vss vss vdd vdd inj_puf_b sky130_fd_sc_hd__inv_2
xinjpufb inj_puf_b vss vss vdd vdd inj_puf_i sky130_fd_sc_hd__inv_2
xinjpdfa inj_pdf vss vss vdd vdd inj_pdf_b sky130_fd_sc_hd__inv_2
xinjpdfb inj_pdf_b vss vss vdd vdd inj_pdf_i sky130_fd_sc_hd__inv_2
cwinjpuc inj_puc_i vss 2f
cwinjpuf inj_puf_i vss 2f
cwinjpdf inj_pdf_i vss 2f

* park levels of both cell types
xpark vdd vss vbp vpku vpkd cisar_park

* coarse pull-up set
* steering gates of each select group, scaled by m to its cells, and 0.6 fF of wire per cell
xspuc0 vdd vss inj_puc_i sel_puc_0 rst_puc_0 rst_puc_0_b gt_puc_0 gd_puc_0 cisar_steer_up
cwrstpuc0 rst_puc_0 vss 0.6f
cwrstpuc0b rst_puc_0_b vss 0.6f
cwgtpuc0 gt_puc_0 vss 0.6f
cwgdpuc0 gd_puc_0 vss 0.6f
xspuc1 vdd vss inj_puc_i sel_puc_1 rst_puc_1 rst_puc_1_b gt_puc_1 gd_puc_1 cisar_steer_up
cwrstpuc1 rst_puc_1 vss 0.6f
cwrstpuc1b rst_puc_1_b vss 0.6f
cwgtpuc1 gt_puc_1 vss 0.6f
cwgdpuc1 gd_puc_1 vss 0.6f
xspuc2 vdd vss inj_puc_i sel_puc_2 rst_puc_2 rst_puc_2_b gt_puc_2 gd_puc_2 cisar_steer_up m=2
cwrstpuc2 rst_puc_2 vss 1.2f
cwrstpuc2b rst_puc_2_b vss 1.2f
cwgtpuc2 gt_puc_2 vss 1.2f
cwgdpuc2 gd_puc_2 vss 1.2f
xspuc3 vdd vss inj_puc_i sel_puc_3 rst_puc_3 rst_puc_3_b gt_puc_3 gd_puc_3 cisar_steer_up m=4
cwrstpuc3 rst_puc_3 vss 2.4f
cwrstpuc3b rst_puc_3_b vss 2.4f
cwgtpuc3 gt_puc_3 vss 2.4f
cwgdpuc3 gd_puc_3 vss 2.4f

* cells
xpuc0 vdd vss puc vss rst_puc_0 rst_puc_0_b gt_puc_0 gd_puc_0 vbp vpku cisar_cell_up
xpuc1 vdd vss puc vss rst_puc_1 rst_puc_1_b gt_puc_1 gd_puc_1 vbp vpku cisar_cell_up
xpuc2 vdd vss puc vss rst_puc_2 rst_puc_2_b gt_puc_2 gd_puc_2 vbp vpku cisar_cell_up
xpuc3 vdd vss puc vss rst_puc_2 rst_puc_2_b gt_puc_2 gd_puc_2 vbp vpku cisar_cell_up
xpuc4 vdd vss puc vss rst_puc_3 rst_puc_3_b gt_puc_3 gd_puc_3 vbp vpku cisar_cell_up
xpuc5 vdd vss puc vss rst_puc_3 rst_puc_3_b gt_puc_3 gd_puc_3 vbp vpku cisar_cell_up
xpuc6 vdd vss puc vss rst_puc_3 rst_puc_3_b gt_puc_3 gd_puc_3 vbp vpku cisar_cell_up
xpuc7 vdd vss puc vss rst_puc_3 rst_puc_3_b gt_puc_3 gd_puc_3 vbp vpku cisar_cell_up
xinjpuc puc vss sky130_fd_pr__cap_mim_m3_1 W=6 L=6 MF=1 m=1
* Open trim plates are preset to vcm rather than vpc, so that a plate kicked
* down by its preset switch and carried down with its node stays above vss.
xcalpuc puc vss vdd vcm pre_puc cal_puc_0 cal_puc_1 cal_puc_2 cal_puc_3 cal_puc_4 cal_puc_5 cal_puc_6 cisar_calcap
xprepuc vdd vss vpc puc pre_puc pre_puc_b vpc cisar_tswitch

* fine pull-up set
* steering gates of each select group, scaled by m to its cells, and 0.6 fF of wire per cell
xspuf0 vdd vss inj_puf_i sel_puf_0 rst_puf_0 rst_puf_0_b gt_puf_0 gd_puf_0 cisar_steer_up
cwrstpuf0 rst_puf_0 vss 0.6f
cwrstpuf0b rst_puf_0_b vss 0.6f
cwgtpuf0 gt_puf_0 vss 0.6f
cwgdpuf0 gd_puf_0 vss 0.6f
xspuf1 vdd vss inj_puf_i sel_puf_1 rst_puf_1 rst_puf_1_b gt_puf_1 gd_puf_1 cisar_steer_up
cwrstpuf1 rst_puf_1 vss 0.6f
cwrstpuf1b rst_puf_1_b vss 0.6f
cwgtpuf1 gt_puf_1 vss 0.6f
cwgdpuf1 gd_puf_1 vss 0.6f
xspuf2 vdd vss inj_puf_i sel_puf_2 rst_puf_2 rst_puf_2_b gt_puf_2 gd_puf_2 cisar_steer_up m=2
cwrstpuf2 rst_puf_2 vss 1.2f
cwrstpuf2b rst_puf_2_b vss 1.2f
cwgtpuf2 gt_puf_2 vss 1.2f
cwgdpuf2 gd_puf_2 vss 1.2f
xspuf3 vdd vss inj_puf_i sel_puf_3 rst_puf_3 rst_puf_3_b gt_puf_3 gd_puf_3 cisar_steer_up m=4
cwrstpuf3 rst_puf_3 vss 2.4f
cwrstpuf3b rst_puf_3_b vss 2.4f
cwgtpuf3 gt_puf_3 vss 2.4f
cwgdpuf3 gd_puf_3 vss 2.4f

* cells
xpuf0 vdd vss puf vss rst_puf_0 rst_puf_0_b gt_puf_0 gd_puf_0 vbp vpku cisar_cell_up
xpuf1 vdd vss puf vss rst_puf_1 rst_puf_1_b gt_puf_1 gd_puf_1 vbp vpku cisar_cell_up
xpuf2 vdd vss puf vss rst_puf_2 rst_puf_2_b gt_puf_2 gd_puf_2 vbp vpku cisar_cell_up
xpuf3 vdd vss puf vss rst_puf_2 rst_puf_2_b gt_puf_2 gd_puf_2 vbp vpku cisar_cell_up
xpuf4 vdd vss puf vss rst_puf_3 rst_puf_3_b gt_puf_3 gd_puf_3 vbp vpku cisar_cell_up
xpuf5 vdd vss puf vss rst_puf_3 rst_puf_3_b gt_puf_3 gd_puf_3 vbp vpku cisar_cell_up
xpuf6 vdd vss puf vss rst_puf_3 rst_puf_3_b gt_puf_3 gd_puf_3 vbp vpku cisar_cell_up
xpuf7 vdd vss puf vss rst_puf_3 rst_puf_3_b gt_puf_3 gd_puf_3 vbp vpku cisar_cell_up
xinjpuf puf vss sky130_fd_pr__cap_mim_m3_1 W=14.4 L=14.4 MF=1 m=1
* open trim plates preset to vcm, as for PUC
xcalpuf puf vss vdd vcm pre_fine cal_puf_0 cal_puf_1 cal_puf_2 cal_puf_3 cal_puf_4 cal_puf_5 cal_puf_6 cisar_calcap
xprepuf vdd vss vpc puf pre_fine pre_fine_b vpc cisar_tswitch

* fine pull-down set
* steering gates of each select group, scaled by m to its cells, and 0.6 fF of wire per cell
xspdf0 vdd vss inj_pdf_i sel_pdf_0 rst_pdf_0 gt_pdf_0 gd_pdf_0 cisar_steer_dn
cwrstpdf0 rst_pdf_0 vss 0.6f
cwgtpdf0 gt_pdf_0 vss 0.6f
cwgdpdf0 gd_pdf_0 vss 0.6f
xspdf1 vdd vss inj_pdf_i sel_pdf_1 rst_pdf_1 gt_pdf_1 gd_pdf_1 cisar_steer_dn
cwrstpdf1 rst_pdf_1 vss 0.6f
cwgtpdf1 gt_pdf_1 vss 0.6f
cwgdpdf1 gd_pdf_1 vss 0.6f
xspdf2 vdd vss inj_pdf_i sel_pdf_2 rst_pdf_2 gt_pdf_2 gd_pdf_2 cisar_steer_dn m=2
cwrstpdf2 rst_pdf_2 vss 1.2f
cwgtpdf2 gt_pdf_2 vss 1.2f
cwgdpdf2 gd_pdf_2 vss 1.2f
xspdf3 vdd vss inj_pdf_i sel_pdf_3 rst_pdf_3 gt_pdf_3 gd_pdf_3 cisar_steer_dn m=4
cwrstpdf3 rst_pdf_3 vss 2.4f
cwgtpdf3 gt_pdf_3 vss 2.4f
cwgdpdf3 gd_pdf_3 vss 2.4f

* cells
xpdf0 vdd vss pdf vdd rst_pdf_0 gt_pdf_0 gd_pdf_0 vbn vpkd cisar_cell_dn
xpdf1 vdd vss pdf vdd rst_pdf_1 gt_pdf_1 gd_pdf_1 vbn vpkd cisar_cell_dn
xpdf2 vdd vss pdf vdd rst_pdf_2 gt_pdf_2 gd_pdf_2 vbn vpkd cisar_cell_dn
xpdf3 vdd vss pdf vdd rst_pdf_2 gt_pdf_2 gd_pdf_2 vbn vpkd cisar_cell_dn
xpdf4 vdd vss pdf vdd rst_pdf_3 gt_pdf_3 gd_pdf_3 vbn vpkd cisar_cell_dn
xpdf5 vdd vss pdf vdd rst_pdf_3 gt_pdf_3 gd_pdf_3 vbn vpkd cisar_cell_dn
xpdf6 vdd vss pdf vdd rst_pdf_3 gt_pdf_3 gd_pdf_3 vbn vpkd cisar_cell_dn
xpdf7 vdd vss pdf vdd rst_pdf_3 gt_pdf_3 gd_pdf_3 vbn vpkd cisar_cell_dn
xinjpdf pdf vss sky130_fd_pr__cap_mim_m3_1 W=14.5 L=14.5 MF=1 m=1
xcalpdf pdf vdd vss cal_pdf_0 cal_pdf_1 cal_pdf_2 cal_pdf_3 cal_pdf_4 cal_pdf_5 cal_pdf_6 cisar_calcap_dn
xprepdf vdd vss vdd pdf pre_fine pre_fine_b vdd cisar_tswitch

* array and hold capacitor
xarray vs pix puc puf pdf vss cisar_capdac
xhold pix vss sky130_fd_pr__cap_mim_m3_1 W=11.1 L=11.1 MF=4 m=4

.ends cisar_dac
