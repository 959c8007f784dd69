cisar conversion through the full CDS sequence

* include
.include ../spice/cisar_core.spice
.include ../spice/cisar_dac.spice
.include ../spice/cisar_comparator.spice
.include ../trim/codes.spice
.include adc_cosim.inc

* parameters
.param vdd=1.8
.param trim_corner=0
.param signal_mv=320
.param signal_v={signal_mv / 1000}
.param test_on=0
.param test_code=0
.param test_value={test_code}
* pixel reset level and column line
.param v_reset=1.1
.param r_pix=20k
.param c_col=2p
* 8 MHz clock, start sampled at t_start
.param t_clk=125n
.param t_start=2u
* the control block reads the conversion window from these
.csparam t_begin={t_start}
.csparam t_end={t_start + 10u}
.csparam t_stop={t_start + 10.2u}
.func bit(value, index) {floor(value / pow(2, index)) - 2 * floor(value / pow(2, index + 1))}

.include cisar_bench.inc

* device under test
xdut vdd 0 vddb col iref clk rst_n start test_en tc0 tc1 tc2 tc3 tc4 tc5 tc6 tc7 tc8 tc9
+ cpuc0 cpuc1 cpuc2 cpuc3 cpuc4 cpuc5 cpuc6
+ cpuf0 cpuf1 cpuf2 cpuf3 cpuf4 cpuf5 cpuf6
+ cpdf0 cpdf1 cpdf2 cpdf3 cpdf4 cpdf5 cpdf6
+ tx q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 done cisar_adc_cosim

* programmed code, for the readout
vtcode tcode 0 {test_code}
rtcode tcode 0 1meg

.control
set num_threads=1
option klu
save vdd q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 done tcode pixsrc i(vvdd) xdut.cmp xdut.latch_clk xdut.clk_dly
tran 2n $&t_stop

* conversion time and analog supply current
meas tran v_sup avg v(vdd) from=$&t_begin to=$&t_end
let v_half = v_sup / 2
meas tran t_done when v(done)=$&v_half rise=1
let t_conv_us = (t_done - t_begin) * 1e6
meas tran i_vdd avg i(vvdd) from=$&t_begin to=$&t_end
let i_core_ua = -i_vdd * 1e6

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

* applied signal and programmed code
let t_reset_read = t_begin + 1u
meas tran raw_pix_reset find v(pixsrc) at=$&t_reset_read
meas tran raw_pix_signal find v(pixsrc) at=$&t_end
meas tran raw_test_code find v(tcode) at=$&t_reset_read

* comparator output for a replay of the sequencer
wrdata adc_cmp.txt v(xdut.cmp)

* latch clock, strobe clock and comparator output, to time each decision
set wr_singlescale
wrdata adc_timing.txt v(xdut.latch_clk) v(xdut.clk_dly) v(xdut.cmp)

let t_begin_s = $&t_begin
print t_begin_s t_conv_us i_core_ua v_sup
print raw_q0 raw_q1 raw_q2 raw_q3 raw_q4 raw_q5 raw_q6 raw_q7 raw_q8 raw_q9
print raw_pix_reset raw_pix_signal raw_test_code
rusage totiter accept rejected time
.endc

.end
