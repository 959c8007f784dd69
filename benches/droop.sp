cisar floating-node droop over one conversion with the switches off

* include
.include dac_bench.inc
.include ../spice/cisar_dac.spice
.include ../spice/cisar_comparator.spice
.include ../trim/codes.spice

* parameters
.param vdd=1.8
.param trim_corner=0
.param fire=0

.control
set num_threads=1
save vs pix xdac.puc xdac.puf xdac.pdf
* The solver's default gmin puts 1e-12 S across every junction, about 2 pA per
* drain here, which is no leak of the circuit but close to a node's budget.
* No cell fires in this deck, so it runs at gmin 1e-15, where the droop no
* longer moves with gmin (doc/design_notes.md, gmin in the droop bench).
option gmin=1e-15
tran 1n 12.5u
meas tran vs0 find v(vs) at=3.75u
meas tran vs1 find v(vs) at=4.35u
meas tran pix0 find v(pix) at=3.75u
meas tran pix1 find v(pix) at=4.35u
meas tran vsa find v(vs) at=4.5u
meas tran vsb find v(vs) at=12.5u
meas tran puca find v(xdac.puc) at=4.5u
meas tran pucb find v(xdac.puc) at=12.5u
meas tran pufa find v(xdac.puf) at=4.5u
meas tran pufb find v(xdac.puf) at=12.5u
meas tran pdfa find v(xdac.pdf) at=4.5u
meas tran pdfb find v(xdac.pdf) at=12.5u
let lsb_vs = 0.625e-3 * (vs1 - vs0) / (pix1 - pix0)
let droop_vs_lsb = abs(vsb - vsa) / lsb_vs
let droop_puc_mv = 1e3 * abs(pucb - puca)
let droop_puf_mv = 1e3 * abs(pufb - pufa)
let droop_pdf_mv = 1e3 * abs(pdfb - pdfa)
echo "droop_vs_lsb = $&droop_vs_lsb"
echo "droop_puc_mv = $&droop_puc_mv"
echo "droop_puf_mv = $&droop_puf_mv"
echo "droop_pdf_mv = $&droop_pdf_mv"
.endc
.end
