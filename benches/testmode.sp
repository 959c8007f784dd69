cisar test-mode readback of a programmed code

* include
.include ../spice/cisar_adc.spice
.include ../spice/cisar_dac.spice
.include ../spice/cisar_comparator.spice
.include ../trim/codes.spice

* parameters
.param vdd=1.8
.param trim_corner=0
.param signal_mv=0
.param signal_v={signal_mv / 1000}
.param test_code=530
.param test_on=1
.param test_value={test_code}
* pixel reset level and column line
.param v_reset=1.1
.param r_pix=20k
.param c_col=2p
* 8 MHz clock, start sampled at t_start
.param t_clk=125n
.param t_start=2u
.func bit(value, index) {floor(value / pow(2, index)) - 2 * floor(value / pow(2, index + 1))}

.include cisar_bench.inc

* programmed code, for the readout
vtcode tcode 0 {test_code}
rtcode tcode 0 1meg

.control
set num_threads=1
option klu
save vdd q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 done tcode
tran 5n 12.2u

* conversion time
meas tran v_sup avg v(vdd) from=2u to=12u
let v_half = v_sup / 2
meas tran t_done when v(done)=$&v_half rise=1
let t_conv_us = (t_done - 2u) * 1e6

* output code
let t_read = t_done + 20n
meas tran raw_q0 find v(q0) at=$&t_read
meas tran raw_q1 find v(q1) at=$&t_read
meas tran raw_q2 find v(q2) at=$&t_read
meas tran raw_q3 find v(q3) at=$&t_read
meas tran raw_q4 find v(q4) at=$&t_read
meas tran raw_q5 find v(q5) at=$&t_read
meas tran raw_q6 find v(q6) at=$&t_read
meas tran raw_q7 find v(q7) at=$&t_read
meas tran raw_q8 find v(q8) at=$&t_read
meas tran raw_q9 find v(q9) at=$&t_read
meas tran raw_test_code find v(tcode) at=3u

print t_conv_us v_sup
print raw_q0 raw_q1 raw_q2 raw_q3 raw_q4 raw_q5 raw_q6 raw_q7 raw_q8 raw_q9
print raw_test_code
.endc

.end
