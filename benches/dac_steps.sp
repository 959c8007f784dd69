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
tran 2n 6.5u

* sample vs 5 ns before each trim cycle
meas tran vs_puf0 find v(vs) at=1.245u
meas tran vs_puf1 find v(vs) at=1.37u
meas tran vs_puf2 find v(vs) at=1.495u
meas tran vs_puf8 find v(vs) at=2.245u
meas tran vs_pdf8 find v(vs) at=3.245u
meas tran vs_puc1 find v(vs) at=3.37u

* sample the pixel step with the TG on
meas tran vs0 find v(vs) at=3.75u
meas tran vs1 find v(vs) at=4.35u
meas tran pix0 find v(pix) at=3.75u
meas tran pix1 find v(pix) at=4.35u

* sample the 16 coarse steps
meas tran vc0 find v(vs) at=4.495u
meas tran vc16 find v(vs) at=6.495u

* print the samples
echo "vs_puf0 = $&vs_puf0"
echo "vs_puf1 = $&vs_puf1"
echo "vs_puf2 = $&vs_puf2"
echo "vs_puf8 = $&vs_puf8"
echo "vs_pdf8 = $&vs_pdf8"
echo "vs_puc1 = $&vs_puc1"
echo "vs0 = $&vs0"
echo "vs1 = $&vs1"
echo "pix0 = $&pix0"
echo "pix1 = $&pix1"
echo "vc0 = $&vc0"
echo "vc16 = $&vc16"
.endc
.end
