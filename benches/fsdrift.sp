cisar DAC full-scale drift from 27 C with the 27 C trim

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
set fs27 = 0
set worst = 0
foreach t 27 -40 125
  option temp=$t
  tran 2n 6.5u
  meas tran vs0 find v(vs) at=3.75u
  meas tran vs1 find v(vs) at=4.35u
  meas tran pix0 find v(pix) at=3.75u
  meas tran pix1 find v(pix) at=4.35u
  meas tran vc0 find v(vs) at=4.495u
  meas tran vc16 find v(vs) at=6.495u
  let fs = 1e3 * (vc16 - vc0) * (pix1 - pix0) / (vs1 - vs0)
  echo "temp $t fs_mv $&fs"
  if $t = 27
    set fs27 = "$&fs"
  else
    let change = 100 * abs(fs / $fs27 - 1)
    if change > $worst
      set worst = "$&change"
    end
  end
end
let fs_27_mv = $fs27
let drift = $worst
echo "fs_27_mv = $&fs_27_mv"
echo "drift_pct = $&drift"
.endc
.end
