* trim bits from trim/codes.spice, each through a kit inverter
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
