cisar comparator offset after auto-zero

* include
.include ../spice/cisar_comparator.spice

* parameters
.param mc_mm_switch=1
.param vdd=1.8
.param v_cm=0.85
* 8 MHz clock, auto-zero for 4 cycles
.param t_clk=125n
.param t_release=0.6u
* residue steps at the bench source
.param v_first=0
.param v_second=0

.include comparator.inc

* gear integration: trapezoidal steps of 0.2 ns misjudged the latch at ff_hot
* A 0.2 ns step limit reads the same offsets as 0.1 and 0.05 ns within one search step.
.options method=gear

.control
set num_threads=1
save vs cmp
let t_step = 0.6u + 5n
let t_settle = 0.6u + 60n
let t_read = 0.6u + 2 * 125n + 40n

* calibrate the divider from the bench source to vs
alterparam v_first = 0.1
reset
tran 0.2n 0.895u
meas tran vs_before find v(vs) at=$&t_step
meas tran vs_after find v(vs) at=$&t_settle
let gain_drv = (vs_after - vs_before) / 0.1
set gain_drv = "$&gain_drv"

* search the first step that trips the latch, to about 25 uV at vs
set low = -0.3
set high = 0.3
repeat 11
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alterparam v_first = $middle
  reset
  tran 0.2n 0.895u
  meas tran decision find v(cmp) at=$&t_read
  echo "search $middle: cmp $&decision"
  if decision gt 0.9
    set high = $middle
  else
    set low = $middle
  end
end

let vos_mv = ($low + $high) / 2 * $gain_drv * 1000
let step_mv = ($high - $low) * $gain_drv * 1000
echo "gain_drv = $gain_drv"
echo "step_mv = $&step_mv"

* report no offset when the search ends at an edge of its window
let at_edge = ($low lt -0.2999) | ($high gt 0.2999)
if at_edge
  echo "offset outside the search window of -0.3 to 0.3 V at the bench source"
else
  echo "vos_mv = $&vos_mv"
end
.endc
.end
