cisar charge per firing of the fine sets

* include
.include ../spice/cisar_dac.spice
.include ../trim/codes.spice

* parameters
.param vdd=1.8
.param trim_corner=0
.func bit(value, index) {floor(value / pow(2, index)) - 2 * floor(value / pow(2, index + 1))}

* supplies and reference
vvdd vdd 0 {vdd}
vvddb vddb 0 {vdd}
iiref iref 0 1u

* controls through kit inverters
* Precharge ends at 0.5 us, then PUF and PDF fire ten times each, PUF from
* 1 us and PDF from 2.5 us, at 8 MHz from 8 ns to 70 ns into each cycle.
vpre pre_n 0 pwl(0 0 0.5u 0 0.501u {vdd})
xipre pre_n 0 0 vddb vddb pre sky130_fd_sc_hd__inv_2
xipreb pre 0 0 vddb vddb pre_b sky130_fd_sc_hd__inv_2
vsel sel_n 0 0
xisel sel_n 0 0 vddb vddb hi sky130_fd_sc_hd__inv_2
vlow low_n 0 {vdd}
xilow low_n 0 0 vddb vddb lo sky130_fd_sc_hd__inv_2
vinjpuf inj_puf_n 0 pulse({vdd} 0 1.008u 1n 1n 61n 125n 10)
xiinjpuf inj_puf_n 0 0 vddb vddb inj_puf sky130_fd_sc_hd__inv_2
vinjpdf inj_pdf_n 0 pulse({vdd} 0 2.508u 1n 1n 61n 125n 10)
xiinjpdf inj_pdf_n 0 0 vddb vddb inj_pdf sky130_fd_sc_hd__inv_2

* trim bits
.include cal_bits.inc

* bias and DAC, vs and pix held
xbias vdd 0 iref ntail vbn vbp vcm vpc cisar_bias
vvs vs 0 0.9
vpix pix 0 1.1
xdac vdd 0 vs pix lo inj_puf inj_pdf
+ hi hi hi hi hi hi hi hi hi hi hi hi
+ pre pre_b pre pre_b
+ cpuc0 cpuc1 cpuc2 cpuc3 cpuc4 cpuc5 cpuc6
+ cpuf0 cpuf1 cpuf2 cpuf3 cpuf4 cpuf5 cpuf6
+ cpdf0 cpdf1 cpdf2 cpdf3 cpdf4 cpdf5 cpdf6
+ vbn vbp vpc vcm cisar_dac

.control
set num_threads=1
save xdac.puf xdac.pdf
tran 2n 3.9u

* mean step of the last nine firings of each set
meas tran puf1 find v(xdac.puf) at=1.125u
meas tran puf10 find v(xdac.puf) at=2.25u
meas tran pdf1 find v(xdac.pdf) at=2.625u
meas tran pdf10 find v(xdac.pdf) at=3.75u
let step_puf_mv = 1e3 * (puf10 - puf1) / 9
let step_pdf_mv = 1e3 * (pdf1 - pdf10) / 9
print step_puf_mv step_pdf_mv
rusage totiter accept rejected time
.endc

.end
