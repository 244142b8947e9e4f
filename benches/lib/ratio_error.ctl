*ng_script
* Ratio errors at the three sensor points
* Reads ratio_minus, ratio_zero and ratio_plus, the measured f2/f1 at
* kx = -1/3, 0 and +1/3. Prints the worst error in r = (f2 - f1)/(f2 + f1)
* as a share of the full scale of 2/3, before and after the zero correction.

let re_ratio = vector(3)
let re_ratio[0] = $ratio_minus
let re_ratio[1] = $ratio_zero
let re_ratio[2] = $ratio_plus
let re_ideal = vector(3)
let re_ideal[0] = -1/3
let re_ideal[1] = 0
let re_ideal[2] = 1/3
if vecmin(re_ratio) le 0
  echo "ratio_error: a ratio is not positive"
  quit 1
end

* errors before the zero correction
let re_r = (re_ratio - 1) / (re_ratio + 1)
let re_raw = abs(re_r - re_ideal) / (2/3) * 100
let raw_error_fs_pct = vecmax(re_raw)

* errors after dividing by k, the ratio at kx = 0
let re_corrected = re_ratio / re_ratio[1]
let re_rc = (re_corrected - 1) / (re_corrected + 1)
let re_err = abs(re_rc - re_ideal) / (2/3) * 100
let error_fs_pct = vecmax(re_err)

echo "raw_error_fs_pct = $&raw_error_fs_pct"
echo "error_fs_pct = $&error_fs_pct"
