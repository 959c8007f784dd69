cisar comparator decision after a large step

* include
.include ../spice/cisar_comparator.spice

* parameters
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
.options method=gear

.control
set num_threads=1
save vs cmp
let t_step = 0.6u + 5n
let t_settle = 0.6u + 60n
let t_read = 0.6u + 2 * 125n + 40n
let t_first = 0.6u + 125n + 40n

* calibrate the divider from the bench source to vs
alterparam v_first = 0.1
reset
tran 0.1n 0.95u
meas tran vs_before find v(vs) at=$&t_step
meas tran vs_after find v(vs) at=$&t_settle
let gain_drv = (vs_after - vs_before) / 0.1
set gain_drv = "$&gain_drv"

* find the trip point with no step before the decision
set low = -0.3
set high = 0.3
repeat 15
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alterparam v_first = $middle
  reset
  tran 0.1n 0.95u
  meas tran decision find v(cmp) at=$&t_read
  echo "search $middle: cmp $&decision"
  if decision gt 0.9
    set high = $middle
  else
    set low = $middle
  end
end
let trip = ($low + $high) / 2
set trip = "$&trip"

* half an LSB either side of the trip point after 32 LSB steps either way
* One LSB at vs is 0.36 mV.
let lsb_drv = 0.36m / $gain_drv
set lsb_drv = "$&lsb_drv"
set right = 0
foreach step 32 -32
  foreach residue 0.5 -0.5
    let first = $trip + ($residue - $step) * $lsb_drv
    let second = $step * $lsb_drv
    set first = "$&first"
    set second = "$&second"
    alterparam v_first = $first
    alterparam v_second = $second
    reset
    tran 0.1n 0.95u
    meas tran before find v(cmp) at=$&t_first
    meas tran decision find v(cmp) at=$&t_read
    let wanted = $residue gt 0
    let got = decision gt 0.9
    let right = $right + (got eq wanted)
    set right = "$&right"
    echo "step $step LSB, residue $residue LSB: cmp $&got"
  end
end

let all_right = $right eq 4
let trip_mv = $trip * $gain_drv * 1000
echo "gain_drv = $gain_drv"
echo "trip_mv = $&trip_mv"
echo "right_decisions = $right"
echo "all_right = $&all_right"
.endc
.end
