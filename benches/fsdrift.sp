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
set pdf27 = 0
set puc27 = 0
set worst = 0

* full scale and set ratios at each temperature
foreach t 27 -40 125
  option temp=$t
  tran 2n 6.5u
  meas tran vs0 find v(vs) at=3.75u
  meas tran vs1 find v(vs) at=4.35u
  meas tran pix0 find v(pix) at=3.75u
  meas tran pix1 find v(pix) at=4.35u
  meas tran vc0 find v(vs) at=4.495u
  meas tran vc16 find v(vs) at=6.495u
  meas tran vs_puf0 find v(vs) at=1.245u
  meas tran vs_puf8 find v(vs) at=2.245u
  meas tran vs_pdf8 find v(vs) at=3.245u
  meas tran vs_puc1 find v(vs) at=3.37u
  let fs = 1e3 * (vc16 - vc0) * (pix1 - pix0) / (vs1 - vs0)
  let pdf = (vs_puf8 - vs_pdf8) / (vs_puf8 - vs_puf0)
  let puc = 64 * (vs_puc1 - vs_pdf8) / (vs_puf8 - vs_puf0)
  echo "temp $t fs_mv $&fs pdf_ratio $&pdf puc_ratio $&puc"
  if $t = 27
    set fs27 = "$&fs"
    set pdf27 = "$&pdf"
    set puc27 = "$&puc"
  else
    let change = 100 * abs(fs / $fs27 - 1)
    if change > $worst
      set worst = "$&change"
    end
    let pdf_change = 100 * (pdf / $pdf27 - 1)
    let puc_change = 100 * (puc / $puc27 - 1)
    if $t = -40
      set pdf_cold = "$&pdf_change"
      set puc_cold = "$&puc_change"
    else
      set pdf_hot = "$&pdf_change"
      set puc_hot = "$&puc_change"
    end
  end
end

* drift figures
let fs_27_mv = $fs27
let drift = $worst
let pdf_ratio_cold_pct = $pdf_cold
let pdf_ratio_hot_pct = $pdf_hot
let puc_ratio_cold_pct = $puc_cold
let puc_ratio_hot_pct = $puc_hot
let pdf_ratio_drift = (abs(pdf_ratio_cold_pct) + abs(pdf_ratio_hot_pct) + abs(abs(pdf_ratio_cold_pct) - abs(pdf_ratio_hot_pct))) / 2
let puc_ratio_drift = (abs(puc_ratio_cold_pct) + abs(puc_ratio_hot_pct) + abs(abs(puc_ratio_cold_pct) - abs(puc_ratio_hot_pct))) / 2
echo "fs_27_mv = $&fs_27_mv"
echo "drift_pct = $&drift"
echo "pdf_ratio_cold_pct = $&pdf_ratio_cold_pct"
echo "pdf_ratio_hot_pct = $&pdf_ratio_hot_pct"
echo "puc_ratio_cold_pct = $&puc_ratio_cold_pct"
echo "puc_ratio_hot_pct = $&puc_ratio_hot_pct"
echo "pdf_ratio_drift_pct = $&pdf_ratio_drift"
echo "puc_ratio_drift_pct = $&puc_ratio_drift"
.endc
.end
