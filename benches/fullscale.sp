cisar DAC full scale at the corner's trim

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
save vs pix
tran 2n 6.5u

* measure the gain from pix to vs with the gate on
meas tran vs0 find v(vs) at=3.75u
meas tran vs1 find v(vs) at=4.35u
meas tran pix0 find v(pix) at=3.75u
meas tran pix1 find v(pix) at=4.35u
let gain_a = (vs1 - vs0) / (pix1 - pix0)

* refer 16 coarse steps at vs to pix
meas tran vc0 find v(vs) at=4.495u
meas tran vc16 find v(vs) at=6.495u
let fs_mv = 1e3 * (vc16 - vc0) / gain_a
let lsb_uv = 1e3 * fs_mv / 1024

* print the figures
echo "gain_a = $&gain_a"
echo "fs_mv = $&fs_mv"
echo "lsb_uv = $&lsb_uv"
.endc
.end
