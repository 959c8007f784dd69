cisar DAC steps and gain at one temperature

* include
.include dac_bench.inc
.include ../spice/cisar_dac.spice
.include ../spice/cisar_comparator.spice
.include ../trim/codes.spice

* parameters
.param vdd=1.8
.param trim_corner=0
.param fire=1

.control
set num_threads=1
save vs pix xdac.puc xdac.puf xdac.pdf
tran 2n 2.25u
meas tran vs0 find v(vs) at=0.75u
meas tran vs1 find v(vs) at=1.35u
meas tran pix0 find v(pix) at=0.75u
meas tran pix1 find v(pix) at=1.35u
meas tran vpuf0 find v(vs) at=1.495u
meas tran vpuf1 find v(vs) at=1.62u
meas tran vpuf2 find v(vs) at=1.745u
meas tran vpdf0 find v(vs) at=1.87u
meas tran vpdf1 find v(vs) at=1.995u
meas tran vpuc0 find v(vs) at=2.12u
meas tran vpuc1 find v(vs) at=2.245u
let gain = (vs1 - vs0) / (pix1 - pix0)
let fine = (vpuf2 - vpuf1) / 8
let lsb_in_uv = 1e6 * fine / gain
let first_puf_pct = 100 * (vpuf1 - vpuf0) / (vpuf2 - vpuf1)
let pdf_ratio = -(vpdf1 - vpdf0) / (vpuf2 - vpuf1)
let puc_ratio = (vpuc1 - vpuc0) / fine
echo "gain_a = $&gain"
echo "lsb_in_uv = $&lsb_in_uv"
echo "first_puf_pct = $&first_puf_pct"
echo "pdf_ratio = $&pdf_ratio"
echo "puc_ratio = $&puc_ratio"
.endc
.end
