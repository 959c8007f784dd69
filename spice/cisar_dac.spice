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

* park level of the pull-up cells
xpark vdd vss vpc vpk cisar_park

* coarse pull-up set
xpuc0 vdd vss puc vss inj_puc sel_puc_0 vbp vpk cisar_cell_up
xpuc1 vdd vss puc vss inj_puc sel_puc_1 vbp vpk cisar_cell_up
xpuc2 vdd vss puc vss inj_puc sel_puc_2 vbp vpk cisar_cell_up
xpuc3 vdd vss puc vss inj_puc sel_puc_2 vbp vpk cisar_cell_up
xpuc4 vdd vss puc vss inj_puc sel_puc_3 vbp vpk cisar_cell_up
xpuc5 vdd vss puc vss inj_puc sel_puc_3 vbp vpk cisar_cell_up
xpuc6 vdd vss puc vss inj_puc sel_puc_3 vbp vpk cisar_cell_up
xpuc7 vdd vss puc vss inj_puc sel_puc_3 vbp vpk cisar_cell_up
xinjpuc puc vss sky130_fd_pr__cap_mim_m3_1 W=6 L=6 MF=1 m=1
xcalpuc puc vss cal_puc_0 cal_puc_1 cal_puc_2 cal_puc_3 cal_puc_4 cal_puc_5 cal_puc_6 cisar_calcap
xprepuc vdd vss vpc puc pre_puc pre_puc_b vpc cisar_tswitch

* fine pull-up set
xpuf0 vdd vss puf vss inj_puf sel_puf_0 vbp vpk cisar_cell_up
xpuf1 vdd vss puf vss inj_puf sel_puf_1 vbp vpk cisar_cell_up
xpuf2 vdd vss puf vss inj_puf sel_puf_2 vbp vpk cisar_cell_up
xpuf3 vdd vss puf vss inj_puf sel_puf_2 vbp vpk cisar_cell_up
xpuf4 vdd vss puf vss inj_puf sel_puf_3 vbp vpk cisar_cell_up
xpuf5 vdd vss puf vss inj_puf sel_puf_3 vbp vpk cisar_cell_up
xpuf6 vdd vss puf vss inj_puf sel_puf_3 vbp vpk cisar_cell_up
xpuf7 vdd vss puf vss inj_puf sel_puf_3 vbp vpk cisar_cell_up
xinjpuf puf vss sky130_fd_pr__cap_mim_m3_1 W=14.4 L=14.4 MF=1 m=1
xcalpuf puf vss cal_puf_0 cal_puf_1 cal_puf_2 cal_puf_3 cal_puf_4 cal_puf_5 cal_puf_6 cisar_calcap
xprepuf vdd vss vpc puf pre_fine pre_fine_b vpc cisar_tswitch

* fine pull-down set
xpdf0 vdd vss pdf vdd inj_pdf sel_pdf_0 vbn vcm cisar_cell_dn
xpdf1 vdd vss pdf vdd inj_pdf sel_pdf_1 vbn vcm cisar_cell_dn
xpdf2 vdd vss pdf vdd inj_pdf sel_pdf_2 vbn vcm cisar_cell_dn
xpdf3 vdd vss pdf vdd inj_pdf sel_pdf_2 vbn vcm cisar_cell_dn
xpdf4 vdd vss pdf vdd inj_pdf sel_pdf_3 vbn vcm cisar_cell_dn
xpdf5 vdd vss pdf vdd inj_pdf sel_pdf_3 vbn vcm cisar_cell_dn
xpdf6 vdd vss pdf vdd inj_pdf sel_pdf_3 vbn vcm cisar_cell_dn
xpdf7 vdd vss pdf vdd inj_pdf sel_pdf_3 vbn vcm cisar_cell_dn
xinjpdf pdf vss sky130_fd_pr__cap_mim_m3_1 W=14.5 L=14.5 MF=1 m=1
xcalpdf pdf vss cal_pdf_0 cal_pdf_1 cal_pdf_2 cal_pdf_3 cal_pdf_4 cal_pdf_5 cal_pdf_6 cisar_calcap
xprepdf vdd vss vdd pdf pre_fine pre_fine_b vdd cisar_tswitch

* array and hold capacitor
xarray vs pix puc puf pdf vss cisar_capdac
xhold pix vss sky130_fd_pr__cap_mim_m3_1 W=11.1 L=11.1 MF=4 m=4

.ends cisar_dac
